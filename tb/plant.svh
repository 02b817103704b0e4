  // behavioural loop around the logic: a DCO whose current is the sum of its cells and sub-DAC
  // bits, the divider chain, the TDC and its two rings. Times in ns; it needs
  // `timescale 1ns/1ps in the test that includes it, after harness.svh.
  real  plant_f_base    = 1.9e9;
  real  plant_k_lsb     = 1.4e6;
  real  plant_cell[10];
  real  plant_drift     = 0.0;
  real  plant_step_ps   = 12.0;
  real  plant_fast_ps   = 672.0;
  real  plant_inl[256];
  int   plant_offset    = 3;
  logic plant_div_stuck = 1'b0;
  logic plant_running   = 1'b0;

  real  plant_phase     = 0.0;
  real  plant_frequency = 0.0;
  real  plant_edges[$];
  real  plant_interval  = 0.0;
  logic plant_converted = 1'b0;
  int   plant_period    = 0;
  real  plant_window_start = 0.0;
  real  plant_count_phase[2];

  initial begin
    for (int index = 0; index < 10; index++) plant_cell[index] = 128.0;
    for (int index = 0; index < 256; index++) plant_inl[index] = 0.0;
    plant_count_phase[0] = 0.37;
    plant_count_phase[1] = 0.81;
  end

  function automatic real plant_current(input logic [9:0] units, input logic [6:0] bits);
    real total;
    total = real'(bits);
    for (int index = 0; index < 10; index++) if (units[index]) total += plant_cell[index];
    return total;
  endfunction

  function automatic int plant_modulus(input logic [1:0] m);
    return m == 2'd0 ? 24 : m == 2'd1 ? 28 : 32;
  endfunction

  // the dco frequency that a code needs, for checks
  function automatic real plant_needed(input real f_out);
    return (f_out - plant_f_base) / plant_k_lsb;
  endfunction

  // the fine code that the dco needs in a band, with the cells as they are
  function automatic real plant_needed_code(input real f_out, input int band);
    real rest;
    rest = plant_needed(f_out);
    for (int index = 0; index < band; index++) rest -= plant_cell[index];
    return rest >= plant_cell[band] ? 128.0 + rest - plant_cell[band] : rest;
  endfunction

  task automatic plant_jump(input real ps);
    plant_phase += ps * 1e-3 * plant_frequency / plant_modulus(div_m) * 1e-9;
  endtask

  task automatic plant_start();
    plant_phase = 0.25;
    plant_edges.delete();
    plant_period = 0;
    tdc_running = 1'b1;
    plant_running = 1'b1;
  endtask

  // one REF period: the code registered on this edge drives the dco until the next one
  always @(posedge clk)
    if (plant_running) begin
      real  reference, rate, crossing, nearest, slow_ps;
      logic cal_before, window_before;
      int   code;
      logic found;

      cal_before    = tdc_cal;
      window_before = tdc_win;
      reference     = $realtime;
      #0.1;
      plant_f_base   += plant_drift;
      plant_frequency = plant_f_base + plant_k_lsb * plant_current(dco_u, dco_s);
      rate = plant_frequency / plant_modulus(div_m) * 1e-9;

      // divider edges in this period
      if (!plant_div_stuck) begin
        crossing = reference + ($floor(plant_phase) + 1.0 - plant_phase) / rate;
        while (crossing <= reference + 10.0) begin
          plant_edges.push_back(crossing);
          div <= #(crossing > $realtime ? crossing - $realtime : 0.0) 1'b1;
          div <= #((crossing > $realtime ? crossing - $realtime : 0.0) + 0.5 / rate) 1'b0;
          crossing += 1.0 / rate;
        end
      end
      plant_phase += rate * 10.0;
      while (plant_edges.size() > 8) void'(plant_edges.pop_front());

      // the conversion started by this edge: the divider edge nearest it, within half a period
      found = 1'b0;
      nearest = 0.0;
      foreach (plant_edges[index])
        if (plant_edges[index] - reference >= -5.0 && plant_edges[index] - reference < 5.0
            && (!found || (plant_edges[index] - reference) * (plant_edges[index] - reference)
                          < (nearest - reference) * (nearest - reference))) begin
          nearest = plant_edges[index];
          found = 1'b1;
        end
      plant_interval  = (nearest - reference) * 1000.0;
      plant_converted = !cal_before;
      if (cal_before)
        set_tdc(0, 1'b0, 1'b0, 1'b1);
      else if (!found)
        set_tdc(0, 1'b1, 1'b0);
      else if (plant_interval < 0.0)
        set_tdc(0, 1'b0, 1'b1);
      else begin
        code = int'($floor(plant_interval / plant_step_ps + 0.5)) + plant_offset;
        if (code < 256) code = int'($floor(plant_interval / plant_step_ps + 0.5 + plant_inl[code]))
                               + plant_offset;
        if (code > 7 * int'(tdc_lim) - 1 || code > 253) set_tdc(0, 1'b1, 1'b0);
        else                                           set_tdc(code);
      end

      // ring counts: win rises and falls just after REF edges and is retimed into each ring
      slow_ps = plant_fast_ps + 14.0 * plant_step_ps;
      if (!window_before && tdc_win) plant_window_start = reference;
      if (window_before && !tdc_win) begin
        cnt_s = 13'(int'($floor((reference - plant_window_start) * 1000.0 / slow_ps + plant_count_phase[0])));
        cnt_f = 13'(int'($floor((reference - plant_window_start) * 1000.0 / plant_fast_ps + plant_count_phase[1])));
        plant_count_phase[0] = plant_count_phase[0] + 0.29 - $floor(plant_count_phase[0] + 0.29);
        plant_count_phase[1] = plant_count_phase[1] + 0.53 - $floor(plant_count_phase[1] + 0.53);
      end
      if (!tdc_cal) begin
        cnt_s = '0;
        cnt_f = '0;
      end
      plant_period++;
    end
