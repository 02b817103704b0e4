`timescale 1ns/1fs
// The logic closed around the loop model's DCO, divider and TDC (model/). A schedule gives the
// run, one line each:
//   periods N                 REF periods to run
//   release K                 reset released after REF edge K
//   reset K1 K2               reset asserted 3.3 ns after REF edge K1, released after edge K2
//   write K ADDR DATA         APB write (hex) from REF edge K, or the first free edge after it
//   read K ADDR               APB read (hex), likewise
//   env K OFFSET_PS TEMP_C    from REF edge K: REF shifted by OFFSET_PS, the temperature
//   ramp K1 K2 T1 T2          temperature from T1 at REF edge K1 to T2 at edge K2, linearly
//   div K 0|1                 DIV reaches the TDC and the logic (1) or not (0) from REF edge K
// The log has a line a REF edge (P), one for each APB access (A for a read, W for a write) and
// one for each half period with output bits that are neither 0 nor 1 (X).
module logic_bench;
  localparam real PERIOD_NS = 10.0;
  localparam real FIRST_NS  = 20.0;

  // schedule
  int  periods = 0, release_edge = 0, reset_from = -1, reset_to = -1;
  int  access_edge[$], access_address[$];
  logic [31:0] access_data[$];
  bit  access_write[$];
  int  env_edge[$], ramp_from[$], ramp_to[$], div_edge[$];
  real env_offset[$], env_temperature[$], ramp_start[$], ramp_end[$];
  bit  div_level[$];
  int  log_file;

  initial begin
    string path, line, key;
    int    file, a, b;
    logic [31:0] data;
    real   x, y;
    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "logic_bench: no +schedule= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_bench: can't open %s", path);
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%s", key) != 1) continue;
      if (key == "periods") begin
        if ($sscanf(line, "%s %d", key, periods) != 2) $fatal(1, "logic_bench: %s", line);
      end else if (key == "release") begin
        if ($sscanf(line, "%s %d", key, release_edge) != 2) $fatal(1, "logic_bench: %s", line);
      end else if (key == "reset") begin
        if ($sscanf(line, "%s %d %d", key, reset_from, reset_to) != 3) $fatal(1, "logic_bench: %s", line);
      end else if (key == "write") begin
        if ($sscanf(line, "%s %d %h %h", key, a, b, data) != 4) $fatal(1, "logic_bench: %s", line);
        access_edge.push_back(a);
        access_address.push_back(b);
        access_data.push_back(data);
        access_write.push_back(1'b1);
      end else if (key == "read") begin
        if ($sscanf(line, "%s %d %h", key, a, b) != 3) $fatal(1, "logic_bench: %s", line);
        access_edge.push_back(a);
        access_address.push_back(b);
        access_data.push_back('0);
        access_write.push_back(1'b0);
      end else if (key == "env") begin
        if ($sscanf(line, "%s %d %f %f", key, a, x, y) != 4) $fatal(1, "logic_bench: %s", line);
        env_edge.push_back(a);
        env_offset.push_back(x);
        env_temperature.push_back(y);
      end else if (key == "ramp") begin
        if ($sscanf(line, "%s %d %d %f %f", key, a, b, x, y) != 5 || b <= a) $fatal(1, "logic_bench: %s", line);
        ramp_from.push_back(a);
        ramp_to.push_back(b);
        ramp_start.push_back(x);
        ramp_end.push_back(y);
      end else if (key == "div") begin
        if ($sscanf(line, "%s %d %d", key, a, b) != 3) $fatal(1, "logic_bench: %s", line);
        div_edge.push_back(a);
        div_level.push_back(b != 0);
      end else
        $fatal(1, "logic_bench: unknown schedule line: %s", line);
    end
    $fclose(file);
    if (periods <= 0 || env_edge.size() == 0 || env_edge[0] != 0)
      $fatal(1, "logic_bench: %s needs periods and an env line at 0", path);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "logic_bench: no +log= file");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "logic_bench: can't write %s", path);
  end

  // the logic and the models
  logic        ref_clk = 1'b0, rst_n;
  logic [13:0] arb;
  logic [4:0]  lap, tdc_lim;
  logic        sat_hi, sat_lo, done, tdc_cal, tdc_win, div_model, div, div_enable = 1'b1;
  logic [12:0] cnt_s, cnt_f;
  int          tdc_code;
  logic [9:0]  dco_u;
  logic [6:0]  dco_s;
  logic [1:0]  div_m;
  logic        lock, lol, cal_fail;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  real         frequency, phase, marked;
  real         offset_ps = 0.0, temperature = 27.0;

  // reset asserted at time zero is a falling edge, as at power-up
  initial rst_n = 1'b0;

  assign div = div_model && div_enable;

  firmlock_logic dut (
    .clk(ref_clk), .rst_n, .arb, .lap, .sat_hi, .sat_lo, .done, .tdc_lim, .tdc_cal, .tdc_win,
    .cnt_s, .cnt_f, .div, .dco_u, .dco_s, .div_m, .lock, .lol, .cal_fail,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr);

  // the models read their codes at time zero, before the reset reaches the logic's registers,
  // so they see them through variables that start at the reset codes; an unknown code later
  // still reaches them and stops the run
  logic [9:0] model_u = 10'b00000_11111;
  logic [6:0] model_s = 7'd0;
  logic [1:0] model_m = 2'd2;

  always @(dco_u) model_u = dco_u;
  always @(dco_s) model_s = dco_s;
  always @(div_m) model_m = div_m;

  dco_model dco (.dco_u(model_u), .dco_s(model_s), .temperature, .noise_hz(0.0), .frequency,
                 .phase, .marked);

  divider_model divider (.div_m(model_m), .frequency, .phase, .marked, .temperature,
                         .jitter_ns(0.0), .div(div_model));

  tdc_model tdc (.start(ref_clk), .stop(div), .lim(tdc_lim), .cal(tdc_cal), .win(tdc_win),
                 .temperature, .jitter_ps(0.0), .arb, .lap, .done, .sat_hi, .sat_lo, .cs(cnt_s),
                 .cf(cnt_f), .code(tdc_code));

  // REF: edge k at FIRST_NS + k PERIOD_NS, shifted by the environment of period k; the
  // temperature follows the ramps at each edge
  int  ref_edge = -1;
  real ref_time = 0.0;

  int next_env = 0, next_div = 0;

  initial begin
    #(FIRST_NS - PERIOD_NS / 2.0);
    for (int k = 0; k < periods; k++) begin
      real edge_ns;
      if (next_env < env_edge.size() && env_edge[next_env] == k) begin
        offset_ps   = env_offset[next_env];
        temperature = env_temperature[next_env];
        next_env++;
      end
      foreach (ramp_from[index])
        if (k >= ramp_from[index] && k <= ramp_to[index])
          temperature = ramp_start[index] + (ramp_end[index] - ramp_start[index])
                      * real'(k - ramp_from[index]) / real'(ramp_to[index] - ramp_from[index]);
      if (next_div < div_edge.size() && div_edge[next_div] == k) begin
        div_enable = div_level[next_div];
        next_div++;
      end
      edge_ns = FIRST_NS + k * PERIOD_NS + offset_ps / 1000.0;
      assert (edge_ns > $realtime) else $fatal(1, "logic_bench: REF edge %0d shifted past its half period", k);
      #(edge_ns - $realtime);
      ref_edge = k;
      ref_time = $realtime;
      ref_clk  = 1'b1;
      #(PERIOD_NS / 2.0);
      ref_clk  = 1'b0;
    end
    #(PERIOD_NS);
    $fclose(log_file);
    $finish;
  end

  // reset: released after REF edge release_edge, and asserted again mid-period when asked
  always @(posedge ref_clk) begin
    if (ref_edge == release_edge) #1 rst_n = 1'b1;
    if (ref_edge == reset_from) #3.3 rst_n = 1'b0;
    if (ref_edge == reset_to) #1 rst_n = 1'b1;
  end

  // apb3 master: each access in turn, two periods, from its edge on; the read data is taken
  // in the access phase, a quarter period after the edge
  initial begin
    for (int index = 0; index < access_edge.size(); index++) begin
      while (ref_edge < access_edge[index]) @(posedge ref_clk);
      @(negedge ref_clk);
      psel = 1'b1; penable = 1'b0; pwrite = access_write[index];
      paddr = 8'(access_address[index]); pwdata = access_data[index];
      @(negedge ref_clk);
      penable = 1'b1;
      @(posedge ref_clk);
      $fdisplay(log_file, "%s %0d %02h %08h %0d", access_write[index] ? "W" : "A", ref_edge,
                paddr, access_write[index] ? pwdata : prdata, pslverr);
      @(negedge ref_clk);
      psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    end
  end

  // the divider edge nearest each REF edge, from the model before the gate, in ps after REF
  real div_times[$];
  real interval_ps;
  logic interval_found;

  always @(posedge div_model) begin
    div_times.push_back($realtime);
    if (div_times.size() > 8) void'(div_times.pop_front());
  end

  // every output, on both phases of REF
  logic [62:0] outputs;
  int          unknown;

  assign outputs = {tdc_lim, tdc_cal, tdc_win, dco_u, dco_s, div_m, lock, lol, cal_fail,
                    prdata, pready, pslverr};

  function automatic int count_unknown();
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    #0.5;
    if (count_unknown() != 0) $fdisplay(log_file, "X -1 %0d", count_unknown());
  end

  always @(ref_clk) begin
    #1.0;
    unknown = count_unknown();
    if (unknown != 0) $fdisplay(log_file, "X %0d %0d", ref_edge, unknown);
  end

  // one line a REF edge, 8 ns after it, when the conversion of the edge is done and the codes
  // of the edge are registered: edge, lock, lol, cal_fail, state, band, integrator (Q8.16),
  // fine code, code and saturation of the last result, closed, gear, lock hold, dco_u, dco_s,
  // dco current in LSB (cells and sub-DAC), the divider edge's interval from this REF edge (ps,
  // 99999 for none within 5 ns), the TDC's code for this edge, the temperature
  always @(posedge ref_clk) begin
    real current;
    #8.0;
    interval_found = 1'b0;
    interval_ps = 0.0;
    foreach (div_times[index])
      if (div_times[index] - ref_time > -5.0 && div_times[index] - ref_time <= 5.0) begin
        interval_ps = (div_times[index] - ref_time) * 1000.0;
        interval_found = 1'b1;
      end
    current = dco.current_lsb(dco_u, dco_s, temperature);
    $fdisplay(log_file, "P %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.3f %.1f %0d %.3f",
              ref_edge, lock, lol, cal_fail, dut.control.state, dut.band, dut.fine_average,
              dut.fine, dut.code, dut.saturated, dut.closed, dut.gear, dut.lock_hold, dco_u, dco_s,
              current, interval_found ? interval_ps : 99999.0, tdc_code, temperature);
  end
endmodule
