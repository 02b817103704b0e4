// The logic RTL closed around the DCO, TDC and divider models. A schedule file gives the run:
//   periods N                      REF periods to run
//   release K                      reset released after REF edge K
//   write K ADDR DATA              APB write (hex) at REF edge K or the first free one after it
//   poll ADDR EVERY                APB read of ADDR every EVERY periods (several lines: in turn)
//   grid 0|1                       log the DCO phase mid-period
//   env K OFFSET_PS TEMP_C NOISE_HZ TDC_PS DIV_PS
//                                  from REF edge K on: REF edge shift, temperature, DCO frequency
//                                  noise, TDC and divider jitter (held until the next env line)
// The log has a line for each event: R (REF edge: lock, lol, loop closed), D (DIV edge), C (code
// of a conversion, 255 sat_hi, -1 sat_lo), G (DCO phase mid-period), A (APB read), W (APB write).
module model_harness;
  localparam real PERIOD_NS = 10.0;
  localparam real FIRST_NS  = 10.0;    // first REF edge, after the TDC model's table is built

  // schedule
  int  periods = 0, release_edge = 0, grid = 0;
  int  poll_address[$], poll_every[$], poll_next[$];
  int  write_edge[$], write_address[$];
  logic [31:0] write_data[$];
  int  env_edge[$];
  real env_offset[$], env_temperature[$], env_noise[$], env_tdc[$], env_div[$];
  int  log_file;

  initial begin
    string path, line, key;
    int    file, a, b;
    logic [31:0] data;
    real   values[5];
    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "harness: no +schedule= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "harness: can't open %s", path);
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%s", key) != 1) continue;
      case (key)
        "periods": if ($sscanf(line, "%s %d", key, periods) != 2) $fatal(1, "harness: %s", line);
        "release": if ($sscanf(line, "%s %d", key, release_edge) != 2) $fatal(1, "harness: %s", line);
        "grid":    if ($sscanf(line, "%s %d", key, grid) != 2) $fatal(1, "harness: %s", line);
        "poll": begin
          if ($sscanf(line, "%s %h %d", key, a, b) != 3 || b < 4) $fatal(1, "harness: %s", line);
          poll_address.push_back(a);
          poll_every.push_back(b);
          poll_next.push_back(0);
        end
        "write": begin
          if ($sscanf(line, "%s %d %h %h", key, a, b, data) != 4) $fatal(1, "harness: %s", line);
          write_edge.push_back(a);
          write_address.push_back(b);
          write_data.push_back(data);
        end
        "env": begin
          if ($sscanf(line, "%s %d %f %f %f %f %f", key, a, values[0], values[1], values[2], values[3], values[4]) != 7)
            $fatal(1, "harness: %s", line);
          if (env_edge.size() > 0 && a <= env_edge[env_edge.size() - 1]) $fatal(1, "harness: env lines out of order at %0d", a);
          env_edge.push_back(a);
          env_offset.push_back(values[0]);
          env_temperature.push_back(values[1]);
          env_noise.push_back(values[2]);
          env_tdc.push_back(values[3]);
          env_div.push_back(values[4]);
        end
        default: $fatal(1, "harness: unknown schedule line: %s", line);
      endcase
    end
    $fclose(file);
    if (periods <= 0 || env_edge.size() == 0 || env_edge[0] != 0) $fatal(1, "harness: %s needs periods and an env line at 0", path);
    if (!$value$plusargs("log=%s", path)) $fatal(1, "harness: no +log= file");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "harness: can't write %s", path);
  end

  // environment of the current period
  real offset_ps = 0.0, temperature = 27.0, noise_hz = 0.0, tdc_jitter_ps = 0.0, div_jitter_ns = 0.0;
  int  ref_edge = -1;

  // the logic and the models
  logic        ref_clk = 1'b0, rst_n = 1'b0;
  logic [13:0] arb;
  logic [4:0]  lap, tdc_lim;
  logic        sat_hi, sat_lo, done, tdc_cal, tdc_win, div;
  logic [12:0] cnt_s, cnt_f;
  int          tdc_code;
  logic [9:0]  dco_u;
  logic [6:0]  dco_s;
  logic [1:0]  div_m;
  logic        lock, lol, cal_fail;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  real         frequency, phase, marked;

  firmlock_logic dut (
    .clk(ref_clk), .rst_n, .arb, .lap, .sat_hi, .sat_lo, .done, .tdc_lim, .tdc_cal, .tdc_win,
    .cnt_s, .cnt_f, .div, .dco_u, .dco_s, .div_m, .lock, .lol, .cal_fail,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr);

  dco_model dco (.dco_u, .dco_s, .temperature, .noise_hz, .frequency, .phase, .marked);

  divider_model divider (.div_m, .frequency, .phase, .marked, .temperature, .jitter_ns(div_jitter_ns), .div);

  // a conversion longer than a period (the reset lap limit at a slow corner) drops the next START;
  // with the loop closed that stops the run
  tdc_model #(.OVERLAP_FATAL(1'b0)) tdc (.start(ref_clk), .stop(div), .lim(tdc_lim), .cal(tdc_cal), .win(tdc_win), .temperature,
                 .jitter_ps(tdc_jitter_ps), .arb, .lap, .done, .sat_hi, .sat_lo, .cs(cnt_s), .cf(cnt_f),
                 .code(tdc_code));

  // REF: edge k at FIRST_NS + k PERIOD_NS, shifted by the environment of period k
  int next_env = 0;

  initial begin
    #(FIRST_NS - PERIOD_NS / 2.0);
    for (int k = 0; k < periods; k++) begin
      real edge_ns;
      if (next_env < env_edge.size() && env_edge[next_env] == k) begin
        offset_ps       = env_offset[next_env];
        temperature     = env_temperature[next_env];
        noise_hz        = env_noise[next_env];
        tdc_jitter_ps   = env_tdc[next_env];
        div_jitter_ns   = env_div[next_env] / 1000.0;
        next_env++;
      end
      edge_ns = FIRST_NS + k * PERIOD_NS + offset_ps / 1000.0;
      assert (edge_ns > $realtime) else $fatal(1, "harness: REF ref_edge %0d shifted past its half period", k);
      #(edge_ns - $realtime);
      ref_edge = k;
      ref_clk = 1'b1;
      #(PERIOD_NS / 2.0);
      ref_clk = 1'b0;
    end
    #(PERIOD_NS);
    if (tdc.overlaps != 0) $display("harness: %0d STARTs dropped while the TDC converted", tdc.overlaps);
    $fdisplay(log_file, "E %0d", periods);
    $fclose(log_file);
    $finish;
  end

  initial begin
    wait (ref_edge == release_edge);
    #1 rst_n = 1'b1;
  end

  // log
  int saturated_in_lock = 0, since_cal = 1000;

  always @(posedge ref_clk) begin
    $fdisplay(log_file, "R %0d %.6f %0d %0d %0d", ref_edge, $realtime, lock, lol, dut.closed);
    // lock must not stay high through a run of saturated or missing conversions, apart from the
    // TDC's calibration windows, during which the lock detector holds
    assert (saturated_in_lock < 8) else $fatal(1, "harness: lock high through 8 saturated periods at %0.3f ns", $realtime);
  end

  int overlaps_seen = 0;

  always @(posedge ref_clk) begin
    #(PERIOD_NS / 4.0);
    assert (tdc.overlaps == overlaps_seen || !dut.closed)
      else $fatal(1, "harness: START while the TDC converts, with the loop closed, at %0.3f ns", $realtime);
    overlaps_seen = tdc.overlaps;
  end

  always @(posedge div) $fdisplay(log_file, "D %.6f", $realtime);

  logic fresh = 1'b0;
  always @(posedge done) fresh = 1'b1;

  always @(posedge done)
    $fdisplay(log_file, "C %.6f %0d", $realtime, tdc_code);

  always @(posedge ref_clk) begin
    #(PERIOD_NS * 0.9);
    since_cal = tdc_cal ? 0 : since_cal + 1;
    saturated_in_lock = (lock && since_cal > 8 && (!fresh || sat_hi || sat_lo)) ? saturated_in_lock + 1 : 0;
    fresh = 1'b0;
  end

  always @(posedge ref_clk)
    if (grid != 0) begin
      int  k;
      k = ref_edge;
      #(FIRST_NS + k * PERIOD_NS + PERIOD_NS / 2.0 - $realtime);
      $fdisplay(log_file, "G %0d %.6f %.9f %.3f %0d", k, $realtime, phase + frequency * ($realtime - marked) * 1e-9,
                frequency, 4 * (6 + int'(div_m)));
    end

  // apb3 master, three periods a transfer, set 1 ns after REF edges
  task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(posedge ref_clk); #1;
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = address; pwdata = data;
    @(posedge ref_clk); #1;
    penable = 1'b1;
    #1;
    assert (pready && !pslverr) else $fatal(1, "harness: apb %s of %02h refused", write ? "write" : "read", address);
    if (write) $fdisplay(log_file, "W %0d %02h %08h", ref_edge, address, data);
    else       $fdisplay(log_file, "A %0d %02h %08h", ref_edge, address, prdata);
    @(posedge ref_clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  int next_write = 0, due = -1;

  initial begin
    wait (ref_edge == release_edge + 3);
    forever begin
      due = -1;
      foreach (poll_next[i])
        if (due < 0 && ref_edge >= poll_next[i]) due = i;
      if (next_write < write_edge.size() && ref_edge >= write_edge[next_write]) begin
        transfer(1'b1, 8'(write_address[next_write]), write_data[next_write]);
        next_write++;
      end else if (due >= 0) begin
        transfer(1'b0, 8'(poll_address[due]), '0);
        poll_next[due] = ref_edge + poll_every[due];
      end else
        @(posedge ref_clk);
    end
  end
endmodule
