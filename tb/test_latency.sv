
module test_latency;
  `include "harness.svh"

  int unsigned step_edge;
  logic [31:0] word;
  int          fine_trace[8];
  int          integrator_trace[8];

  initial begin
    reset_dut();
    tdc_running = 1'b1;
    set_tdc(42);
    edges(40);

    // closed in tracking at zero error, fine at a whole code so the delta-sigma is still
    apb_write(TARGET_OVERRIDE, ENABLE | 32'd42);
    apb_write(GEAR_OVERRIDE, ENABLE | 32'd1);
    apb_write(FINE_OVERRIDE, ENABLE | 32'h80_0000);
    apb_write(CONTROL, 32'h0000_0121);
    apb_write(FINE_OVERRIDE, 32'h80_0000);
    edges(20);
    apb_read(STATUS, word);
    check(word[3] === 1'b1 && word[4] === 1'b1, "loop closed in tracking");
    check(dco_total() == 4 * 128 + 128, "fine code 128 at zero error");

    // one period of +10 codes: the conversion started by step_edge
    @(posedge clk); #1;
    step_edge = ref_edge;
    set_tdc(52);
    for (int index = 0; index < 8; index++) begin
      if (index == 1) set_tdc(42);
      fine_trace[index] = dco_total() - 4 * 128;
      integrator_trace[index] = int'(dut.filter.integrator);
      edges(1);
    end

    // edges step_edge + 0 and + 1 leave the code alone, + 2 moves it, + 3 takes the kick back
    $display("fine code after edges k .. k+4: %0d %0d %0d %0d %0d",
             fine_trace[0], fine_trace[1], fine_trace[2], fine_trace[3], fine_trace[4]);
    check(fine_trace[0] == 128 && fine_trace[1] == 128, "fine code unchanged at edges k and k+1");
    check(fine_trace[2] > 128, "fine code up at edge k+2 for a late divider edge");
    check(fine_trace[3] <= 129 && fine_trace[3] >= 128, "proportional kick lasts one period");
    check(integrator_trace[0] == integrator_trace[1], "integrator unchanged at edge k+1");
    check(integrator_trace[2] > integrator_trace[1] && integrator_trace[3] == integrator_trace[2],
          "integrator takes one step, at edge k+2");

    // size of the kick: (alpha + rho) / G times 10 codes, 2 MHz, G = 0.3
    check(fine_trace[2] == 128 + (10 * int'(dut.gains.proportional_tracking)) / 65536,
          "kick equals 10 codes times the proportional gain");

    // a code beyond 127 acts as 127
    edges(8);
    fine_trace[0] = dco_total() - 4 * 128;
    set_tdc(140);
    edges(1);
    set_tdc(42);
    edges(1);
    fine_trace[1] = dco_total() - 4 * 128;
    check(fine_trace[1] - fine_trace[0] >= ((127 - 42) * int'(dut.gains.proportional_tracking)) / 65536 - 1
          && fine_trace[1] - fine_trace[0] <= ((127 - 42) * int'(dut.gains.proportional_tracking)) / 65536 + 1,
          $sformatf("code 140 kicks the fine code by %0d, as code 127 does", fine_trace[1] - fine_trace[0]));
    finish_test("test_latency");
  end
endmodule
