
module test_loop;
  `include "harness.svh"

  // behavioural dco, divide-by-32 and tdc at 3.2 GHz; times in ps
  localparam real PERIOD      = 10000.0;
  localparam int  DIVIDE      = 32;
  localparam real TDC_STEP    = 12.0;
  localparam int  TDC_OFFSET  = 3;
  localparam int  TARGET      = 42;
  localparam real TRUE_GAIN   = 0.31;
  localparam real LOCK_FINE   = 128.37;
  localparam real F_OUT       = 3.2e9;
  localparam real K_DCO       = TRUE_GAIN * F_OUT * TDC_STEP / PERIOD;

  logic model_running = 1'b0;
  real  phase;
  real  reference_delay = 0.0;
  real  divider_edges[$];
  int   model_edge = 0;
  real  reference_time;
  int   errors[16384];
  logic locks[16384];
  logic losses[16384];
  real  start_interval;

  function automatic real frequency();
    return F_OUT + K_DCO * (real'(dco_total()) - (4 * 128 + LOCK_FINE));
  endfunction

  // one REF period: the code registered on this edge drives the dco until the next one
  always @(posedge clk)
    if (model_running) begin
      real cycles_per_ps, next_time, interval, nearest;
      int  code;
      logic found;
      #1;
      cycles_per_ps = frequency() * 1e-12;
      if (model_edge == 0) begin
        reference_time = 0.0;
        phase = DIVIDE - cycles_per_ps * start_interval;
      end
      next_time = (model_edge + 1) * PERIOD + reference_delay;
      phase += cycles_per_ps * (next_time - reference_time);
      while (phase >= DIVIDE) begin
        phase -= DIVIDE;
        divider_edges.push_back(next_time - phase / cycles_per_ps);
      end
      while (divider_edges.size() > 4) void'(divider_edges.pop_front());

      // the divider edge nearest this REF edge, within half a period
      found = 1'b0;
      nearest = 0.0;
      foreach (divider_edges[index])
        if (divider_edges[index] - reference_time >= -PERIOD / 2
            && divider_edges[index] - reference_time < PERIOD / 2) begin
          nearest = divider_edges[index];
          found = 1'b1;
        end
      interval = nearest - reference_time;
      code = int'($floor(interval / TDC_STEP + 0.5)) + TDC_OFFSET;
      if (found && interval < 0.0) begin
        set_tdc(0, 1'b0, 1'b1);
        errors[model_edge] = -TARGET;
      end else if (!found || code > 7 * int'(tdc_lim) - 1) begin
        set_tdc(0, 1'b1, 1'b0);
        errors[model_edge] = TARGET;
      end else begin
        set_tdc(code);
        errors[model_edge] = code - TARGET;
      end
      locks[model_edge] = lock;
      losses[model_edge] = lol;
      reference_time = next_time;
      model_edge++;
    end

  task automatic start_model(input real interval);
    model_edge = 0;
    reference_delay = 0.0;
    start_interval = interval;
    divider_edges.delete();
    tdc_running = 1'b1;
    model_running = 1'b1;
    edges(1);
  endtask

  function automatic int first_lock(input int from, input int to);
    for (int index = from; index < to; index++) if (locks[index]) return index;
    return -1;
  endfunction

  function automatic int largest_error(input int from, input int to);
    int largest;
    largest = 0;
    for (int index = from; index < to; index++)
      if (errors[index] > largest || -errors[index] > largest)
        largest = errors[index] > 0 ? errors[index] : -errors[index];
    return largest;
  endfunction

  // first period from which every error stays within the band
  function automatic int settled_from(input int from, input int to, input int band);
    int start;
    start = from;
    for (int index = from; index < to; index++)
      if (errors[index] > band || errors[index] < -band) start = index + 1;
    return start;
  endfunction

  function automatic logic any_loss(input int from, input int to);
    for (int index = from; index < to; index++) if (losses[index]) return 1'b1;
    return 1'b0;
  endfunction

  function automatic logic lock_held(input int from, input int to);
    for (int index = from; index < to; index++) if (!locks[index]) return 1'b0;
    return 1'b1;
  endfunction

  real average;
  logic [31:0] word;
  int close_edge, lock_edge, step_edge, settle_edge, peak;

  initial begin
    reset_dut();

    // presets as the transistor run writes them: the fine code 2.37 LSB off the one the
    // dco needs, the register gain 3% under the model's
    apb_write(BAND_OVERRIDE, ENABLE | 32'd4);
    apb_write(GAIN_OVERRIDE, ENABLE | 32'd4915);
    apb_write(TARGET_OVERRIDE, ENABLE | TARGET);
    apb_write(LAP_OVERRIDE, ENABLE | 32'd14);
    apb_write(GEAR_OVERRIDE, ENABLE | 32'd1);
    apb_write(FINE_OVERRIDE, ENABLE | 32'h7E_0000);
    apb_write(CONTROL, 32'h0000_0121);
    start_model(300.0);
    edges(4);
    apb_write(FINE_OVERRIDE, 32'h7E_0000);
    close_edge = model_edge;

    edges(1500);
    lock_edge = first_lock(close_edge, model_edge);
    settle_edge = settled_from(close_edge, model_edge, 2);
    apb_read(FINE, word);
    average = real'(word[23:0]) / 65536.0;
    $display("preset: lock %0d periods after closing, within 2 codes from period %0d, fine %0.3f",
             lock_edge - close_edge, settle_edge - close_edge, average);
    check(lock_edge > 0 && lock_edge - close_edge < 600, "locks within 600 periods of closing");
    check(settle_edge - close_edge < 800, "within 2 codes before 800 periods");
    check(average > LOCK_FINE - 0.05 && average < LOCK_FINE + 0.05, "integrator at the dco's fine code");
    check(!any_loss(close_edge, model_edge), "no lol while settling");

    // a 250 ps step of the reference
    step_edge = model_edge + 1;
    @(posedge clk);
    reference_delay = 250.0;
    edges(800);
    peak = largest_error(step_edge, model_edge);
    settle_edge = settled_from(step_edge, model_edge, 2);
    $display("step: largest error %0d codes, within 2 codes from period %0d after the step",
             peak, settle_edge - step_edge);
    check(peak >= 19 && peak <= 23, "step of 250 ps reads about 21 codes");
    check(settle_edge - step_edge < 400, "settles within 2 codes in 400 periods");
    check(lock_held(step_edge, model_edge) && !any_loss(step_edge, model_edge),
          "lock held and no lol through the step");
    check(largest_error(model_edge - 100, model_edge) <= 2, "last 100 periods within 2 codes");

    // cold start in acquisition with the automatic gear change, 12 LSB and 400 ps off
    model_running = 1'b0;
    reset_dut();
    apb_write(BAND_OVERRIDE, ENABLE | 32'd4);
    apb_write(GAIN_OVERRIDE, ENABLE | 32'd4915);
    apb_write(TARGET_OVERRIDE, ENABLE | TARGET);
    apb_write(FINE_OVERRIDE, ENABLE | 32'h74_0000);
    apb_write(CONTROL, 32'h0000_0123);
    start_model(900.0);
    edges(2);
    apb_write(FINE_OVERRIDE, 32'h74_0000);
    close_edge = model_edge;
    check(dut.gear === 1'b0, "closes in acquisition");
    edges(1500);
    lock_edge = first_lock(close_edge, model_edge);
    apb_read(STATUS, word);
    $display("acquisition: largest error %0d codes, lock %0d periods after closing, gear %0d",
             largest_error(close_edge, model_edge), lock_edge - close_edge, word[4]);
    check(word[4] === 1'b1, "moved to tracking");
    check(lock_edge > 0 && !any_loss(close_edge, model_edge), "locks with no lol");
    check(largest_error(model_edge - 100, model_edge) <= 2, "last 100 periods within 2 codes");
    finish_test("test_loop");
  end
endmodule
