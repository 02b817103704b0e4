// Vernier ring TDC. With tau = STOP - START (plus this conversion's jitter), the code is
//   c = floor((tau - tau0) / step(T)) + inl[c]
// with step(T) = step0 * dring(T) / dring(T0), dring = (T_slow - T_fast) / 14 from the free-running
// ring periods at the temperature ends. A STOP before START gives sat_lo; none within the lap
// limit (7 L steps) gives sat_hi. done follows START by a + b c, or a + 7 b L at the limit. In
// calibration both rings free-run and the counters take ring periods while win is high.
// The raw bits of a code are a pattern that tdc_decode reads as that code.
module tdc_model #(
  parameter int CODES = 256,
  parameter bit OVERLAP_FATAL = 1'b1  // 0: a START while converting is dropped and counted
) (
  input  logic        start,
  input  logic        stop,
  input  logic [4:0]  lim,
  input  logic        cal,
  input  logic        win,
  input  real         temperature,
  input  real         jitter_ps,
  output logic [13:0] arb = '0,
  output logic [4:0]  lap = '0,
  output logic        done = 1'b0,
  output logic        sat_hi = 1'b0,
  output logic        sat_lo = 1'b0,
  output logic [12:0] cs = '0,
  output logic [12:0] cf = '0,
  output int          code = 0        // the code the logic decodes: 255 sat_hi, -1 sat_lo
);
  localparam real DONE_NS   = 0.5;    // done high time
  localparam real REARM_NS  = 0.2;    // self-reset after done falls
  localparam real SETUP_NS  = 0.05;   // bits before done

  real cold_c, hot_c, slow_cold_ns, fast_cold_ns, slow_hot_ns, fast_hot_ns;
  real corner_c, step0_ps, offset_ps;
  real done_a_ns, done_b_ns, sat_lo_done_ns;
  int  missing_done;
  int  inl[CODES];
  int  inl_codes;

  // raw bits of each code, found through the decoder
  logic [18:0] raw[CODES];
  bit          reachable[CODES];
  logic [13:0] probe_arb = '0;
  logic [4:0]  probe_lap = '0;
  logic [7:0]  probe_code;
  logic        ready = 1'b0;

  tdc_decode inverse (.arb(probe_arb), .lap(probe_lap), .sat_hi(1'b0), .sat_lo(1'b0), .code(probe_code));

  initial begin
    string path, key;
    int    file;
    if (!$value$plusargs("tdc=%s", path)) $fatal(1, "tdc_model: no +tdc= parameter file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tdc_model: can't open %s", path);
    if ($fscanf(file, "%s %f %f", key, cold_c, hot_c) != 3 || key != "temperatures")
      $fatal(1, "tdc_model: %s: no temperatures line", path);
    if ($fscanf(file, "%s %f %f %f %f", key, slow_cold_ns, fast_cold_ns, slow_hot_ns, fast_hot_ns) != 5
        || key != "rings")
      $fatal(1, "tdc_model: %s: no rings line", path);
    if ($fscanf(file, "%s %f %f %f", key, corner_c, step0_ps, offset_ps) != 4 || key != "sweep")
      $fatal(1, "tdc_model: %s: no sweep line", path);
    if ($fscanf(file, "%s %f %f %f %d", key, done_a_ns, done_b_ns, sat_lo_done_ns, missing_done) != 5
        || key != "done")
      $fatal(1, "tdc_model: %s: no done line", path);
    if ($fscanf(file, "%s %d", key, inl_codes) != 2 || key != "inl" || inl_codes < 1 || inl_codes > CODES)
      $fatal(1, "tdc_model: %s: no inl line", path);
    for (int i = 0; i < CODES; i++) inl[i] = 0;
    for (int i = 0; i < inl_codes; i++)
      if ($fscanf(file, "%d", inl[i]) != 1) $fatal(1, "tdc_model: %s: short inl list", path);
    $fclose(file);
    invert();
    ready = 1'b1;
  end

  // a code's bits: a circular run of arbiter hits and a lap count that the decoder reads as it
  task automatic invert();
    for (int i = 0; i < CODES; i++) reachable[i] = 1'b0;
    for (int length = 1; length <= 14; length++)
      for (int first = 0; first < 14; first++)
        for (int count = 0; count < 32; count++) begin
          logic [27:0] run;
          run = 28'((1 << length) - 1) << first;
          probe_arb = run[13:0] | run[27:14];
          probe_lap = 5'(count);
          #(1e-6);
          if (probe_code != 8'd255 && !reachable[probe_code]) begin
            raw[probe_code]       = {probe_arb, probe_lap};
            reachable[probe_code] = 1'b1;
          end
        end
  endtask

  function automatic real interpolate(input real cold, input real hot, input real celsius);
    return cold + (celsius - cold_c) / (hot_c - cold_c) * (hot - cold);
  endfunction

  function automatic real ring_step_ps(input real celsius);
    return (interpolate(slow_cold_ns, slow_hot_ns, celsius) - interpolate(fast_cold_ns, fast_hot_ns, celsius))
           / 14.0 * 1000.0;
  endfunction

  function automatic real step_ps(input real celsius);
    return step0_ps * ring_step_ps(celsius) / ring_step_ps(corner_c);
  endfunction

  // conversions: START, then STOP or the lap limit, then done
  real  started_ns = 0.0, armed_ns = 0.0, stop_ns = -1.0e9, limit_ns, done_ns;
  logic busy = 1'b0;
  int   result;

  always @(posedge stop) stop_ns = $realtime;

  int overlaps = 0;

  always @(posedge start)
    if (ready && !cal && busy && started_ns != $realtime) begin
      assert (!OVERLAP_FATAL) else $fatal(1, "tdc_model: START at %0.3f ns while converting", $realtime);
      overlaps++;
    end

  function automatic int code_of(input real tau_ps, input real celsius);
    real place;
    int  linear, value;
    place  = (tau_ps - offset_ps) / step_ps(celsius);
    linear = place < 0.0 ? 0 : int'($floor(place));
    value  = linear + (linear < CODES ? inl[linear] : 0);
    value  = value < 0 ? 0 : value > 254 ? 254 : value;
    assert (reachable[value]) else $fatal(1, "tdc_model: no raw pattern decodes to %0d", value);
    return value;
  endfunction

  always @(posedge start)
    if (ready && !cal && !busy) begin
      busy       = 1'b1;
      started_ns = $realtime;
      limit_ns   = started_ns + done_a_ns + done_b_ns * 7.0 * real'(lim);
      if (stop_ns > armed_ns && stop_ns <= started_ns) begin
        result  = -1;
        done_ns = started_ns + sat_lo_done_ns;
      end else begin
        fork
          begin
            @(posedge stop);
            stop_ns = $realtime;
          end
          #(limit_ns - started_ns);
        join_any
        disable fork;
        if ($realtime < limit_ns && stop_ns > started_ns
            && (stop_ns - started_ns) * 1000.0 + jitter_ps - offset_ps < 7.0 * real'(lim) * step_ps(temperature)) begin
          result  = code_of((stop_ns - started_ns) * 1000.0 + jitter_ps, temperature);
          done_ns = started_ns + done_a_ns
                    + done_b_ns * $floor(((stop_ns - started_ns) * 1000.0 + jitter_ps - offset_ps) / step_ps(temperature));
          if (done_ns < $realtime + SETUP_NS) done_ns = $realtime + SETUP_NS;
        end else begin
          result  = 255;
          done_ns = limit_ns + SETUP_NS;
          if ($realtime < limit_ns) #(limit_ns - $realtime);
        end
      end
      if (result != 255 || missing_done != 0) begin
        #(done_ns - SETUP_NS - $realtime);
        {arb, lap} = result == 255 || result < 0 ? '0 : raw[result];
        code   = result;
        sat_hi = result == 255;
        sat_lo = result < 0;
        #(SETUP_NS) done = 1'b1;
        #(DONE_NS) done = 1'b0;
      end
      armed_ns = $realtime + REARM_NS;
      busy     = 1'b0;
    end

  // calibration: ring periods counted from the first ring edge after cal rises
  real cal_ns = 0.0, open_ns = 0.0;

  function automatic int edges(input real from_ns, input real to_ns, input real period_ns);
    return int'($floor((to_ns - cal_ns) / period_ns)) - int'($floor((from_ns - cal_ns) / period_ns));
  endfunction

  always @(posedge cal) cal_ns = $realtime;

  always @(negedge cal) begin
    cs = '0;
    cf = '0;
  end

  always @(posedge win) if (cal) open_ns = $realtime;

  always @(negedge win)
    if (cal) begin
      real slow_ns, fast_ns;
      slow_ns = interpolate(slow_cold_ns, slow_hot_ns, temperature);
      fast_ns = interpolate(fast_cold_ns, fast_hot_ns, temperature);
      cs = 13'(int'(cs) + edges(open_ns, $realtime, slow_ns));
      cf = 13'(int'(cf) + edges(open_ns, $realtime, fast_ns));
    end
endmodule
