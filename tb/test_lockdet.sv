
module test_lockdet;
  `include "harness.svh"

  localparam int TARGET = 42;

  // windows for a target of 42 codes (a step of 11.9 ps): 40 ps is 3.31 codes, 250 ps 21 codes
  localparam int NEAR = 3;
  localparam int FAR  = 22;

  // one conversion for the current REF edge, then the next edge
  task automatic period(input int error, input logic high = 1'b0, input logic low = 1'b0,
                        input logic missing = 1'b0);
    set_tdc(TARGET + error, high, low, missing);
    edges(1);
  endtask

  task automatic near_periods(input int count);
    for (int index = 0; index < count; index++) period(index % 2 ? NEAR : -NEAR);
  endtask

  // after the last conversion of a run, its result is registered two edges later
  task automatic settle_outputs();
    period(0);
    period(0);
  endtask

  // a period at 10 codes restarts the count without touching loss of lock
  task automatic acquire_lock(input string name);
    period(10);
    near_periods(64);
    check(lock === 1'b0, {name, ": no lock one edge before the 64th result"});
    period(0);
    check(lock === 1'b1, {name, ": lock on the 64th near period"});
  endtask

  task automatic check_loss(input string name, input int count, input int error,
                            input logic high, input logic low, input logic missing);
    for (int index = 0; index < count - 1; index++) period(error, high, low, missing);
    period(0);
    period(0);
    check(lock === 1'b1 && lol === 1'b0, $sformatf("%s: %0d periods keep lock", name, count - 1));
    near_periods(8);
    for (int index = 0; index < count; index++) period(error, high, low, missing);
    check(lock === 1'b1, {name, ": lock held one edge before the last result"});
    period(0);
    check(lock === 1'b0 && lol === 1'b1, $sformatf("%s: %0d periods drop lock and set lol", name, count));
  endtask

  logic [31:0] word;

  task automatic clear_lol();
    apb_write(STATUS, 32'h0);
    check(lol === 1'b1, "a write of 0 leaves lol set");
    apb_write(STATUS, 32'h2);
    apb_read(STATUS, word);
    check(lol === 1'b0 && word[1] === 1'b0, "a write of 1 clears lol");
  endtask

  initial begin
    reset_dut();
    tdc_running = 1'b1;
    set_tdc(TARGET);
    apb_write(GEAR_OVERRIDE, ENABLE | 32'd1);
    apb_write(FINE_OVERRIDE, ENABLE | 32'h80_0000);

    // saturation with the loop open sets nothing
    apb_write(CONTROL, 32'h0000_0121);
    for (int index = 0; index < 10; index++) period(0, 1'b1);
    check(lock === 1'b0 && lol === 1'b0, "open loop: no lock, no lol");
    apb_write(FINE_OVERRIDE, 32'h80_0000);
    settle_outputs();

    // lock after exactly 64 periods within 40 ps, and a period at 4 codes (48 ps) restarts the count
    period(10);
    near_periods(63);
    period(NEAR + 1);
    near_periods(61);
    period(0);
    period(0);
    check(lock === 1'b0, "63 near periods, one at 4 codes, 63 near: no lock");
    acquire_lock("first lock");

    // loss of lock
    check_loss("saturated high", 4, 0, 1'b1, 1'b0, 1'b0);
    acquire_lock("after saturated high");
    check(lol === 1'b1, "lol sticky through a new lock");
    clear_lol();
    check_loss("saturated low", 4, 0, 1'b0, 1'b1, 1'b0);
    clear_lol();
    acquire_lock("after saturated low");
    check_loss("missing done", 4, 0, 1'b0, 1'b0, 1'b1);
    clear_lol();
    acquire_lock("after missing done");
    check_loss("error of 22 codes", 16, FAR, 1'b0, 1'b0, 1'b0);
    clear_lol();
    acquire_lock("after 22 codes");
    check_loss("error of -22 codes", 16, -FAR, 1'b0, 1'b0, 1'b0);
    clear_lol();
    acquire_lock("after -22 codes");

    // 21 codes (250 ps) is inside the loss window
    for (int index = 0; index < 40; index++) period(index % 2 ? FAR - 1 : 1 - FAR);
    settle_outputs();
    check(lock === 1'b1 && lol === 1'b0, "40 periods at 21 codes keep lock");

    // two saturated then far periods count together toward the 16
    near_periods(4);
    period(0, 1'b1);
    period(0, 1'b1);
    for (int index = 0; index < 14; index++) period(30);
    period(0);
    check(lock === 1'b0 && lol === 1'b1, "saturated periods count as far ones");
    clear_lol();

    // no lock before 64 periods after a loss
    near_periods(40);
    check(lock === 1'b0, "no lock 40 periods after a loss");
    near_periods(30);
    check(lock === 1'b1, "lock again");

    // opening the loop drops lock without lol
    apb_write(CONTROL, 32'h0000_0120);
    check(lock === 1'b1, "lock held on the edge of the write");
    period(0);
    period(0);
    check(lock === 1'b0 && lol === 1'b0, "open loop drops lock two edges after the write, lol clear");
    for (int index = 0; index < 8; index++) period(0, 1'b0, 1'b0, 1'b1);
    check(lol === 1'b0, "missing done with the loop open sets no lol");

    // the windows follow the target in ps: a target of 25 codes is a step of 20 ps, so 40 ps is
    // 2 codes and 250 ps 12.5 codes
    apb_write(TARGET_OVERRIDE, ENABLE | 32'd25);
    edges(120);
    apb_read(WINDOWS, word);
    check(word === {3'b0, 13'd200, 3'b0, 13'd32},
          $sformatf("windows %08h at a target of 25 codes", word));
    apb_write(CONTROL, 32'h0000_0121);
    apb_write(FINE_OVERRIDE, ENABLE | 32'h80_0000);
    apb_write(FINE_OVERRIDE, 32'h80_0000);
    for (int index = 0; index < 70; index++) period(index % 2 ? 25 - TARGET + 2 : 25 - TARGET - 2);
    settle_outputs();
    check(lock === 1'b1, "lock at 2 codes from a target of 25");
    for (int index = 0; index < 16; index++) period(25 - TARGET + 13);
    period(25 - TARGET);
    check(lock === 1'b0 && lol === 1'b1, "16 periods at 13 codes from a target of 25 drop lock");
    finish_test("test_lockdet");
  end
endmodule
