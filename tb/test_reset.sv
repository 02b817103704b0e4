
module test_reset;
  `include "harness.svh"

  logic [59:0] outputs;
  int          unknown;

  assign outputs = {tdc_lim, tdc_cal, dco_u, dco_s, div_m, lock, lol, cal_fail,
                    prdata, pready, pslverr};

  task automatic check_known(input string when);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    unknown += count;
    check(count == 0, $sformatf("%0d output bits unknown %s", count, when));
  endtask

  task automatic check_reset_codes(input string when);
    check(dco_u === 10'b00000_11111, {"dco_u at band 4, fine 128 ", when});
    check(dco_s === 7'd0, {"dco_s at fine 128 ", when});
    check(div_m === 2'b10, {"div_m at 3.2 GHz ", when});
    check(tdc_lim === 5'd14, {"tdc_lim ", when});
    check({tdc_cal, lock, lol, cal_fail} === 4'b0, {"tdc_cal, lock, lol, cal_fail low ", when});
    check(prdata === 32'd0 && pready === 1'b1 && pslverr === 1'b0, {"apb idle ", when});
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
    edges(40);
    check_known("after release");
    check_reset_codes("after release");

    // the loop stays open at reset codes with no override set, the tdc running
    tdc_running = 1'b1;
    set_tdc(60);
    edges(200);
    check_known("with the tdc running");
    check_reset_codes("with the tdc running");

    // asynchronous assertion mid-period
    apb_write(CONTROL, 32'h0000_0001);
    apb_write(FINE_OVERRIDE, 32'h0064_0000);
    apb_write(FINE_OVERRIDE, 32'h8064_0000);
    edges(3);
    check(dco_s === 7'd100, "fine override reaches the dco");
    #2 rst_n = 1'b0;
    #1;
    check_known("just after an asynchronous reset");
    check_reset_codes("just after an asynchronous reset");
    @(posedge clk); #1;
    rst_n = 1'b1;
    edges(2);
    check_known("after the second release");
    check_reset_codes("after the second release");

    $display("reset_unknown = %0d", unknown);
    finish_test("test_reset");
  end
endmodule
