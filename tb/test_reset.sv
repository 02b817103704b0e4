`timescale 1ns/1ps
module test_reset;
  `include "harness.svh"
  `include "plant.svh"

  logic [61:0] outputs;
  int          unknown;
  logic        watching = 1'b0;
  int          watched = 0;

  assign outputs = {tdc_lim, tdc_cal, tdc_win, dco_u, dco_s, div_m, lock, lol, cal_fail,
                    prdata, pready, pslverr};

  function automatic int count_unknown();
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_known(input string when);
    int count;
    count = count_unknown();
    unknown += count;
    check(count == 0, $sformatf("%0d output bits unknown %s", count, when));
  endtask

  // every output on both clock phases while the sequence runs
  always @(clk)
    if (watching) begin
      #0.5;
      watched++;
      if (count_unknown() != 0) begin
        unknown += count_unknown();
        check(1'b0, $sformatf("output bits unknown, state %0d", dut.control.state));
      end
    end

  task automatic check_reset_codes(input string when);
    check(dco_u === 10'b00000_11111, {"dco_u at band 4, fine 128 ", when});
    check(dco_s === 7'd0, {"dco_s at fine 128 ", when});
    check(div_m === 2'b10, {"div_m at 3.2 GHz ", when});
    check(tdc_lim === 5'd14, {"tdc_lim ", when});
    check({tdc_cal, tdc_win, lock, lol, cal_fail} === 5'b0, {"tdc_cal, tdc_win, lock, lol, cal_fail low ", when});
    check(prdata === 32'd0 && pready === 1'b1 && pslverr === 1'b0, {"apb idle ", when});
  endtask

  task automatic read_everything();
    logic [31:0] word;
    for (int address = 0; address <= 8'h40; address += 4) begin
      apb_read(8'(address), word);
      check(!$isunknown(word), $sformatf("register %02h reads known bits", address));
    end
  endtask

  initial begin
    unknown = 0;

    // reset from time zero, before any clock edge
    #1;
    check_known("in reset before the first clock");
    check_reset_codes("before the first clock");

    edges(4);
    check_known("in reset");
    rst_n = 1'b1;
    edges(1);
    check_known("one edge after release");
    check_reset_codes("one edge after release");

    // the whole start-up sequence with the loop running, to lock
    plant_start();
    watching = 1'b1;
    edges(1000);
    read_everything();
    edges(3000);
    read_everything();
    check(lock === 1'b1, "locked after 4000 periods");

    // asynchronous assertion mid-period while the band search counts a running divider
    rst_n = 1'b0;
    edges(2);
    rst_n = 1'b1;
    edges(700);
    check(dut.control.state == 4'd2 && dut.search.busy, "band search running");
    #3.3 rst_n = 1'b0;
    #0.2;
    check_known("just after an asynchronous reset during the band search");
    check_reset_codes("just after an asynchronous reset during the band search");
    @(posedge clk); #1;
    rst_n = 1'b1;
    edges(2);
    check_known("after the second release");
    check_reset_codes("after the second release");

    // a divider that never runs: the div domain stays in reset, the sequence fails
    plant_div_stuck = 1'b1;
    div = 1'b0;
    edges(1600);
    read_everything();
    check(cal_fail === 1'b1 && lock === 1'b0, "cal_fail with no divided clock");
    watching = 1'b0;

    $display("watched %0d half periods", watched);
    $display("reset_unknown = %0d", unknown);
    finish_test("test_reset");
  end
endmodule
