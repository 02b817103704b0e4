
module test_gear;
  `include "harness.svh"

  localparam int TARGET = 42;

  // every edge with the loop closed moves the integrator by exactly ki(gear before the edge)
  // times the error of the conversion two edges back, whatever the gear does
  int          history[8192];
  bit          converted[8192];
  int          edge_count = 0;
  int          steps_checked = 0;
  int          mismatches = 0;
  logic [31:0] last_integrator;
  logic        last_gear;
  logic        last_closed;
  longint      expected;

  function automatic longint integral_gain(input logic tracking);
    return tracking ? longint'(dut.gains.integral_tracking) : longint'(dut.gains.integral_acquisition);
  endfunction

  always @(posedge clk) begin
    edge_count++;
    last_integrator = dut.filter.integrator;
    last_gear = dut.gear;
    last_closed = dut.closed;
    #1;
    if (last_closed && edge_count >= 2 && converted[edge_count - 2]) begin
      expected = longint'(last_integrator) + integral_gain(last_gear) * history[edge_count - 2];
      steps_checked++;
      if (longint'(dut.filter.integrator) != expected) begin
        mismatches++;
        check(1'b0, $sformatf("integrator step %0d, expected %0d",
                              longint'(dut.filter.integrator) - longint'(last_integrator),
                              expected - longint'(last_integrator)));
      end
    end
    #1;
    if (tdc_running && !tdc_missing) begin
      history[edge_count] = tdc_code - TARGET;
      converted[edge_count] = 1'b1;
    end
  end

  task automatic period(input int error);
    set_tdc(TARGET + error);
    edges(1);
  endtask

  task automatic periods(input int count, input int error);
    for (int index = 0; index < count; index++) period(error);
  endtask

  task automatic close_loop();
    apb_write(FINE_OVERRIDE, ENABLE | 32'h80_0000);
    apb_write(FINE_OVERRIDE, 32'h80_0000);
    edges(1);
  endtask

  int switch_edge;
  int close_edge;
  int fine_before;

  initial begin
    reset_dut();
    tdc_running = 1'b1;
    set_tdc(TARGET);
    apb_write(CONTROL, 32'h0000_0121);
    close_loop();
    periods(4, 0);
    check(dut.closed === 1'b1 && dut.gear === 1'b0, "closes in acquisition without a gear override");

    // a request for tracking waits for a small error
    periods(5, 1);
    periods(3, 10);
    apb_write(GEAR_OVERRIDE, ENABLE | 32'd1);
    periods(30, 10);
    check(dut.gear === 1'b0, "no gear change at 10 codes");
    periods(3, 3);
    check(dut.gear === 1'b0, "no gear change at 3 codes");
    fine_before = dco_total();
    period(2);
    check(dut.gear === 1'b0, "gear held while 3-code results are taken");
    period(2);
    check(dut.gear === 1'b1, "tracking on the edge that takes the first 2-code result");
    check(dco_total() - fine_before <= 2 && fine_before - dco_total() <= 2,
          $sformatf("fine code moves %0d LSB across the gear change", dco_total() - fine_before));
    periods(20, 2);
    periods(10, -1);

    // back to acquisition on request
    apb_write(GEAR_OVERRIDE, ENABLE | 32'd0);
    periods(3, -1);
    check(dut.gear === 1'b0, "back to acquisition at small error");
    periods(10, 1);

    // automatic change after 32 periods within 4 codes
    apb_write(GEAR_OVERRIDE, 32'd0);
    apb_write(CONTROL, 32'h0000_0120);
    apb_write(CONTROL, 32'h0000_0123);
    close_loop();
    close_edge = ref_edge;
    periods(4, 0);
    periods(40, 3);
    check(dut.gear === 1'b0, "no automatic change at 3 codes");
    periods(10, 8);
    periods(31, 4);
    period(1);
    period(1);
    check(dut.gear === 1'b0, "no automatic change on the 32nd period within 4 codes");
    period(1);
    check(dut.gear === 1'b1, "automatic change on the 33rd period within 4 codes, at 1 code");
    periods(20, 0);

    // a gear override closes the loop in its gear
    apb_write(CONTROL, 32'h0000_0120);
    apb_write(GEAR_OVERRIDE, ENABLE | 32'd1);
    apb_write(CONTROL, 32'h0000_0121);
    close_loop();
    periods(2, 0);
    check(dut.closed === 1'b1 && dut.gear === 1'b1, "closes in tracking with the override");

    check(mismatches == 0 && steps_checked > 150,
          $sformatf("integrator bumpless over %0d steps", steps_checked));
    finish_test("test_gear");
  end
endmodule
