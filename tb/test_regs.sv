
module test_regs;
  `include "harness.svh"

  localparam int REGISTERS = 17;

  logic [7:0]  addresses[REGISTERS];
  logic [31:0] resets[REGISTERS];
  logic [31:0] writable[REGISTERS];
  string       names[REGISTERS];
  logic [31:0] previous;
  int          waited;

  localparam int GAIN_PERIODS = 86;

  task automatic describe(input int index, input logic [7:0] address, input logic [31:0] reset,
                          input logic [31:0] fields, input string name);
    addresses[index] = address;
    resets[index]    = reset;
    writable[index]  = fields;
    names[index]     = name;
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [31:0] value, input string what);
    logic [31:0] word;
    apb_read(address, word);
    check(word === value, $sformatf("%s reads %08h, expected %08h", what, word, value));
  endtask

  task automatic expect_error(input logic write, input logic [7:0] address, input string what);
    logic [31:0] word;
    logic error;
    apb_transfer(write, address, 32'hFFFF_FFFF, word, error);
    check(error === 1'b1, {what, " gives pslverr"});
  endtask

  initial begin
    // status reads the sequencer in its bias wait (state 1) until it is turned off
    describe(0,  8'h00, 32'h0000_012E, 32'h0000_033F, "control");
    describe(1,  8'h04, 32'h0000_0100, 32'h0000_0000, "status");
    describe(2,  8'h08, 32'h0000_0004, 32'h8000_000F, "band override");
    describe(3,  8'h0C, 32'h0080_0000, 32'h80FF_FFFF, "fine override");
    describe(4,  8'h10, 32'h0000_1333, 32'h8000_FFFF, "gain override");
    describe(5,  8'h14, 32'h0000_002A, 32'h8000_00FF, "target override");
    describe(6,  8'h18, 32'h0000_000E, 32'h8000_001F, "lap override");
    describe(7,  8'h1C, 32'h0000_0000, 32'h8000_0001, "gear override");
    describe(8,  8'h20, 32'h0000_0004, 32'h0000_0000, "band");
    describe(9,  8'h24, 32'h8080_0000, 32'h0000_0000, "fine");
    describe(10, 8'h28, 32'h0000_1333, 32'h0000_0000, "gain");
    describe(11, 8'h2C, 32'h0000_0000, 32'h0000_0000, "step");
    describe(12, 8'h30, 32'h0000_0000, 32'h0000_0000, "kdco");
    describe(13, 8'h34, 32'h00FF_0E2A, 32'h0000_0000, "tdc");
    describe(14, 8'h38, 32'h0150_0035, 32'h0000_0000, "windows");
    describe(15, 8'h3C, 32'h0000_0000, 32'h0000_0000, "residual");
    describe(16, 8'h40, 32'h0000_0000, 32'h0000_0000, "counts");

    reset_dut(1'b1);

    // reset values, read within the sequencer's bias wait
    for (int index = 0; index < REGISTERS; index++)
      expect_read(addresses[index], resets[index], {names[index], " at reset"});
    apb_write(CONTROL, MANUAL);
    expect_read(STATUS, 32'h0, "status with the sequencer off");

    // every writable field takes ones and zeros, reserved bits read zero
    for (int index = 2; index < 8; index++) begin
      apb_write(addresses[index], 32'hFFFF_FFFF);
      expect_read(addresses[index], writable[index], {names[index], " all ones"});
      apb_write(addresses[index], 32'h0000_0000);
      expect_read(addresses[index], 32'h0, {names[index], " all zeros"});
      apb_write(addresses[index], 32'h5A5A_5A5A & writable[index]);
      expect_read(addresses[index], 32'h5A5A_5A5A & writable[index],
                  {names[index], " pattern"});
      apb_write(addresses[index], resets[index]);
    end

    // control: rate 3 is refused, the rest takes ones and zeros
    apb_write(CONTROL, 32'hFFFF_FFFF);
    expect_read(CONTROL, 32'h0000_032F, "control all ones, rate 3 refused");
    apb_write(CONTROL, 32'h0000_0000);
    expect_read(CONTROL, 32'h0000_0000, "control all zeros");
    check(div_m === 2'b00, "rate 0 divides by 6");
    apb_write(CONTROL, 32'h0000_0010);
    check(div_m === 2'b01, "rate 1 divides by 7");
    apb_write(CONTROL, 32'h0000_0020);
    check(div_m === 2'b10, "rate 2 divides by 8");
    apb_write(CONTROL, 32'h0000_0122);

    // overrides reach the read-back and the ports
    apb_write(BAND_OVERRIDE, ENABLE | 32'd7);
    expect_read(BAND, 32'd7, "band in use with its override");
    apb_write(BAND_OVERRIDE, ENABLE | 32'd13);
    expect_read(BAND, 32'd9, "band override above 9 clamped");
    apb_write(BAND_OVERRIDE, 32'd4);
    apb_write(GAIN_OVERRIDE, ENABLE | 32'd8192);
    expect_read(GAIN, 32'd8192, "gain in use with its override");
    expect_read(STATUS, 32'h20, "gains busy just after a gain write");
    edges(GAIN_PERIODS + 2);
    expect_read(STATUS, 32'h0, "gains current again after a gain write");
    apb_write(TARGET_OVERRIDE, ENABLE | 32'd50);
    apb_write(LAP_OVERRIDE, ENABLE | 32'd20);
    expect_read(TDC, 32'h00FF_142A, "target in use waits for the gains, lap limit at once");
    edges(GAIN_PERIODS + 2);
    expect_read(TDC, 32'h00FF_1432, "target and lap limit in use with their overrides");
    check(tdc_lim === 5'd20, "lap limit override on tdc_lim");
    apb_write(FINE_OVERRIDE, ENABLE | 32'h00C8_4000);
    apb_read(FINE, previous);
    check(previous[23:0] === 24'hC8_4000 && (previous[31:24] === 8'd200 || previous[31:24] === 8'd201),
          "fine read-back with a fractional override");
    check(dco_total() == 4 * 128 + 200 || dco_total() == 4 * 128 + 201, "fine override on the dco pins");
    apb_write(FINE_OVERRIDE, ENABLE | 32'h00C8_0000);
    expect_read(FINE, 32'hC8C8_0000, "fine read-back with a whole override");

    // gains and their products with the target follow a gain write within 86 periods
    @(posedge clk); #1;
    psel = 1'b1; pwrite = 1'b1; paddr = GAIN_OVERRIDE; pwdata = ENABLE | 32'd1311;
    @(posedge clk); #1;
    penable = 1'b1;
    @(posedge clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    waited = 0;
    while (dut.gains_current !== 1'b1 && waited < 200) begin
      edges(1);
      waited++;
    end
    $display("gains current %0d periods after the write", waited);
    check(waited == GAIN_PERIODS, $sformatf("gains current %0d periods after a gain write", GAIN_PERIODS));
    check(dut.gains.proportional_acquisition == (30'd3534959 << 6) / 30'd1311,
          "acquisition proportional gain, G = 0.08");
    check(dut.gains.integral_acquisition == (38'd78853 << 14) / 38'd1311,
          "acquisition integral gain, G = 0.08");
    check(dut.gains.proportional_tracking == (30'd1439485 << 6) / 30'd1311,
          "tracking proportional gain, G = 0.08");
    check(dut.gains.integral_tracking == (38'd13422 << 14) / 38'd1311,
          "tracking integral gain, G = 0.08");
    check(dut.gains.proportional_acquisition_offset == dut.gains.proportional_acquisition * 50
          && dut.gains.integral_acquisition_offset == dut.gains.integral_acquisition * 50
          && dut.gains.proportional_tracking_offset == dut.gains.proportional_tracking * 50
          && dut.gains.integral_tracking_offset == dut.gains.integral_tracking * 50,
          "products of the gains with the target");

    // bandwidth settings: 1, 3 and 4 MHz tracking gains
    apb_write(CONTROL, 32'h0000_0022);
    edges(GAIN_PERIODS + 2);
    check(dut.gains.proportional_tracking == (30'd826446 << 6) / 30'd1311
          && dut.gains.integral_tracking == (38'd4362 << 14) / 38'd1311, "1 MHz tracking gains");
    apb_write(CONTROL, 32'h0000_0222);
    edges(GAIN_PERIODS + 2);
    check(dut.gains.proportional_tracking == (30'd1936762 << 6) / 30'd1311
          && dut.gains.integral_tracking == (38'd24159 << 14) / 38'd1311, "3 MHz tracking gains");
    apb_write(CONTROL, 32'h0000_0322);
    edges(GAIN_PERIODS + 2);
    check(dut.gains.proportional_tracking == (30'd2298479 << 6) / 30'd1311
          && dut.gains.integral_tracking == (38'd33554 << 14) / 38'd1311, "4 MHz tracking gains");
    apb_write(CONTROL, 32'h0000_0122);

    // a zero gain saturates every term
    apb_write(GAIN_OVERRIDE, ENABLE | 32'd0);
    edges(GAIN_PERIODS + 2);
    check(dut.gains.proportional_acquisition == 20'hFFFFF && dut.gains.integral_tracking == 24'hFFFFFF,
          "gain 0 saturates the gains");
    apb_write(GAIN_OVERRIDE, 32'd4915);
    edges(GAIN_PERIODS + 2);

    // sticky lol clears by a write of 1, tested with lock detection
    apb_write(STATUS, 32'hFFFF_FFFF);
    expect_read(STATUS, 32'h0, "status ignores writes to its read-only bits");

    // read-only and unmapped addresses
    for (int index = 8; index < REGISTERS; index++) begin
      apb_read(addresses[index], previous);
      expect_error(1'b1, addresses[index], {"write to ", names[index]});
      expect_read(addresses[index], previous, {names[index], " unchanged by a write"});
    end
    expect_error(1'b0, 8'h44, "read of 44");
    expect_error(1'b1, 8'h44, "write of 44");
    expect_error(1'b0, 8'hFC, "read of FC");
    expect_error(1'b0, 8'h02, "read of an unaligned address");
    expect_read(CONTROL, 32'h0000_0122, "control unchanged by refused writes");
    finish_test("test_regs");
  end
endmodule
