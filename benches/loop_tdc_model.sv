// Behavioural Vernier TDC for the settling run of the two-run loop form: the code is
// floor((STOP - START) / STEP_PS) with the step that loop.py measured on the rings at the same
// corner; a STOP within 2 ns before START gives sat_lo, none within the lap limit's 7 L steps
// sat_hi. The result and done come DONE_NS after START, as the transistor TDC's do within the
// conversion budget. The raw bits of a code are a pattern that tdc_decode reads as that code.
module loop_tdc_model #(
  parameter real STEP_PS = 13.0,
  parameter real DONE_NS = 5.0
) (
  input  logic        start,
  input  logic        stop,
  input  logic [4:0]  lim,
  output logic [13:0] arb = '0,
  output logic [4:0]  lap = '0,
  output logic        done = 1'b0,
  output logic        sat_hi = 1'b0,
  output logic        sat_lo = 1'b0
);
  localparam int CODES = 255;

  // raw bits of each code, found through the decoder: a circular run of hits and a lap count
  logic [18:0] raw[CODES];
  bit          reachable[CODES];
  logic [13:0] probe_arb = '0;
  logic [4:0]  probe_lap = '0;
  logic [7:0]  probe_code;
  tdc_decode inverse (.arb(probe_arb), .lap(probe_lap), .sat_hi(1'b0), .sat_lo(1'b0), .code(probe_code));

  initial begin
    for (int i = 0; i < CODES; i++) reachable[i] = 1'b0;
    for (int length = 1; length < 14; length++)
      for (int first = 0; first < 14; first++)
        for (int count = 0; count < 32; count++) begin
          logic [27:0] run;
          run = 28'((1 << length) - 1) << first;
          probe_arb = run[13:0] | run[27:14];
          probe_lap = 5'(count);
          #(1e-6);
          if (probe_code < 8'd255 && !reachable[probe_code]) begin
            raw[probe_code] = {probe_arb, probe_lap};
            reachable[probe_code] = 1'b1;
          end
        end
  end

  real last_stop_ns = -1.0e9;
  always @(posedge stop) last_stop_ns = $realtime;

  always @(posedge start) begin
    real started_ns, tau_ps;
    int  code;
    started_ns = $realtime;
    #(DONE_NS - 0.05);
    tau_ps = (last_stop_ns - started_ns) * 1000.0;
    if (last_stop_ns <= started_ns && last_stop_ns > started_ns - 2.0) begin
      {arb, lap} = '0;
      {sat_hi, sat_lo} = 2'b01;
    end else if (last_stop_ns <= started_ns || tau_ps >= 7.0 * real'(lim) * STEP_PS) begin
      {arb, lap} = '0;
      {sat_hi, sat_lo} = 2'b10;
    end else begin
      code = int'($floor(tau_ps / STEP_PS));
      code = code > CODES - 1 ? CODES - 1 : code;
      if (!reachable[code]) $display("LOOP_LOGIC_ERROR no raw pattern decodes to code %0d", code);
      {arb, lap} = raw[code];
      {sat_hi, sat_lo} = 2'b00;
    end
    #0.05 done = 1'b1;
    #0.5 done = 1'b0;
  end
endmodule
