`timescale 1ns/1fs
// The logic of the transistor loop run, for ngspice's d_cosim. It writes the preset codes
// through APB, clocks the logic from REF, and logs one line a REF period for loop_measure.py.
// preset.svh is written by loop.py into the run folder.
module loop_logic (
  input  logic        ref_clk,
  input  logic        done,
  input  logic [13:0] arb,
  input  logic [4:0]  lap,
  input  logic        sat_hi,
  input  logic        sat_lo,
  input  logic        div,
  input  logic [12:0] cnt_s,
  input  logic [12:0] cnt_f,
  output logic [9:0]  dco_u,
  output logic [6:0]  dco_s,
  output logic [1:0]  div_m,
  output logic [4:0]  tdc_lim,
  output logic        tdc_cal,
  output logic        tdc_win,
  output logic        lock,
  output logic        lol,
  output logic        div_model
);
  `include "preset.svh"

  logic        rst_n = 1'b0;
  logic        program_clk = 1'b0;
  logic        programming = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr, cal_fail;
  logic        clk;
  logic        calibrating;
  logic        clearing = 1'b1;

  // the TDC is cleared by cal held high for its first 1.5 ns, as the tdc bench does
  initial #1.5 clearing = 1'b0;
  assign tdc_cal = calibrating | clearing;

  // the registers are written on a bench clock before REF starts, which stands for programming
  // long before the run: the gains are then current when the loop closes
  assign clk = programming ? program_clk : ref_clk;

  // reset codes at the preset: the deck's operating point holds the DCO's code inputs there
  // the TDC's results: the transistor TDC's, or in the settling run the behavioural one's
  logic [13:0] arb_in;
  logic [4:0]  lap_in;
  logic        done_in, sat_hi_in, sat_lo_in;
`ifdef TDC_MODEL
  // START and STOP both through the deck's bridges, so the model reads the analog interval
  loop_tdc_model #(.STEP_PS(MODEL_STEP_PS)) tdc_model (
    .start(ref_clk), .stop(div), .lim(tdc_lim), .arb(arb_in), .lap(lap_in), .done(done_in),
    .sat_hi(sat_hi_in), .sat_lo(sat_lo_in));
`else
  assign {arb_in, lap_in, done_in, sat_hi_in, sat_lo_in} = {arb, lap, done, sat_hi, sat_lo};
`endif

  firmlock_logic #(
    .BAND_START(PRESET_BAND[3:0]), .FINE_START(PRESET_FINE[23:0]), .GAIN_START(PRESET_GAIN[15:0]),
    .TARGET_START(PRESET_TARGET[7:0]), .LAP_START(PRESET_LAP[4:0])
  ) dut (
    .clk, .rst_n, .arb(arb_in), .lap(lap_in), .sat_hi(sat_hi_in), .sat_lo(sat_lo_in), .done(done_in), .tdc_lim, .tdc_cal(calibrating), .tdc_win,
    .cnt_s, .cnt_f, .div,
    .dco_u, .dco_s, .div_m, .lock, .lol, .cal_fail,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr);

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    if (pslverr) $display("LOOP_LOGIC_ERROR pslverr at address %h", address);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    #0.01 data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
  endtask

  // bench clock, 40 ps, until programming ends
  initial while (programming) begin
    #0.02;
    if (programming) program_clk = ~program_clk;
  end

  logic [31:0] status;
  initial begin
    #0.35 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    apb_write(8'h08, 32'h8000_0000 | PRESET_BAND);
    apb_write(8'h0C, 32'h8000_0000 | PRESET_FINE);
    apb_write(8'h10, 32'h8000_0000 | PRESET_GAIN);
    apb_write(8'h14, 32'h8000_0000 | PRESET_TARGET);
    apb_write(8'h18, 32'h8000_0000 | PRESET_LAP);
    // PRESET_GEAR 1 closes the loop in tracking; 0 closes it in acquisition, which moves on by itself
    if (PRESET_GEAR != 0) apb_write(8'h1C, 32'h8000_0001);
    apb_write(8'h00, 32'h0000_0003 | (PRESET_RATE << 4) | (PRESET_BANDWIDTH << 8));
    status = 32'h20;
    while (status[5]) apb_read(8'h04, status);
    @(negedge program_clk);
    programming = 1'b0;
    program_clk = 1'b0;
    if ($realtime > REF_START_NS) $display("LOOP_LOGIC_ERROR programming ran past the first REF edge");
    // the close: the write that ends the fine override completes on REF edge CLOSE_WRITE_EDGE,
    // its setup cycle the edge before, so the loop has closed by the next edge; the first
    // conversion reads sat_lo (DIV's first edge comes before any START) and stays outside the
    // closed loop. The integrator starts from the preset fine code.
    if (PRESET_CLOSE != 0) begin
      if (CLOSE_WRITE_EDGE < 2) $display("LOOP_LOGIC_ERROR the close's write needs a REF edge for its setup");
      repeat (CLOSE_WRITE_EDGE - 2) @(negedge ref_clk);
      psel = 1'b1; pwrite = 1'b1; paddr = 8'h0C; pwdata = PRESET_FINE; penable = 1'b0;
      @(negedge ref_clk);
      penable = 1'b1;
      @(negedge ref_clk);
      if (pslverr) $display("LOOP_LOGIC_ERROR pslverr at address 0c");
      psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    end
  end

`ifdef DCO_MODEL
  // the settling run's DCO and divider chain
  loop_dco_model #(
    .BAND(MODEL_BAND), .CODE_0(MODEL_CODE_0), .CODE_1(MODEL_CODE_1), .CODE_2(MODEL_CODE_2),
    .CODE_3(MODEL_CODE_3), .CODE_4(MODEL_CODE_4), .CODE_5(MODEL_CODE_5), .CODE_6(MODEL_CODE_6),
    .CODE_7(MODEL_CODE_7), .F_0(MODEL_F_0), .F_1(MODEL_F_1), .F_2(MODEL_F_2), .F_3(MODEL_F_3),
    .F_4(MODEL_F_4), .F_5(MODEL_F_5), .F_6(MODEL_F_6), .F_7(MODEL_F_7), .MODULUS(MODEL_MODULUS),
    .DELAY_NS(MODEL_DELAY_NS), .FIRST_NS(MODEL_FIRST_NS)
  ) model (.dco_u, .dco_s, .div(div_model));
`else
  assign div_model = 1'b0;
`endif

  // one line a REF period
  int period = 0, log;
  initial log = $fopen(LOG_FILE, "w");
  always @(posedge ref_clk) if (!programming) begin
    period = period + 1;
    #0.01 $fdisplay(log, "P %0d %.4f %0d %0d %0d %.6f %0d %0d %0d %0d %0d", period, $realtime,
      dut.code, dut.saturated, dut.fine, dut.fine_average / 65536.0, dut.band, lock, lol, dut.gear, dut.closed);
    $fflush(log);
  end
endmodule
