  // one time unit stands for 1 ns; REF is 100 MHz
  logic        clk = 1'b0;
  logic        rst_n;
  logic [13:0] arb = '0;
  logic [4:0]  lap = '0;
  logic        sat_hi = 1'b0;
  logic        sat_lo = 1'b0;
  logic        done = 1'b0;
  logic        div = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire  [4:0]  tdc_lim;
  wire         tdc_cal, tdc_win;
  logic [12:0] cnt_s = '0;
  logic [12:0] cnt_f = '0;
  wire  [9:0]  dco_u;
  wire  [6:0]  dco_s;
  wire  [1:0]  div_m;
  wire         lock, lol, cal_fail;

  firmlock_logic dut (.*);

  // reset asserted at time zero is a falling edge, as at power-up
  initial rst_n = 1'b0;

  always #5 clk = ~clk;

  // register map
  localparam logic [7:0] CONTROL         = 8'h00;
  localparam logic [7:0] STATUS          = 8'h04;
  localparam logic [7:0] BAND_OVERRIDE   = 8'h08;
  localparam logic [7:0] FINE_OVERRIDE   = 8'h0C;
  localparam logic [7:0] GAIN_OVERRIDE   = 8'h10;
  localparam logic [7:0] TARGET_OVERRIDE = 8'h14;
  localparam logic [7:0] LAP_OVERRIDE    = 8'h18;
  localparam logic [7:0] GEAR_OVERRIDE   = 8'h1C;
  localparam logic [7:0] BAND            = 8'h20;
  localparam logic [7:0] FINE            = 8'h24;
  localparam logic [7:0] GAIN            = 8'h28;
  localparam logic [7:0] STEP            = 8'h2C;
  localparam logic [7:0] KDCO            = 8'h30;
  localparam logic [7:0] TDC             = 8'h34;
  localparam logic [7:0] WINDOWS         = 8'h38;
  localparam logic [7:0] RESIDUAL        = 8'h3C;
  localparam logic [7:0] COUNTS          = 8'h40;
  localparam logic [31:0] ENABLE         = 32'h8000_0000;

  // CONTROL with the sequencer off: the loop follows LOOP_ENABLE and the overrides
  localparam logic [31:0] MANUAL         = 32'h0000_0122;

  // checks
  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (t=%0t)", message, $time);
    end
  endtask

  task automatic finish_test(input string name);
    if (failures == 0) $display("PASS %s: %0d checks", name, checks);
    else               $display("FAIL %s: %0d of %0d checks failed", name, failures, checks);
    $finish;
  endtask

  // edges: every step of a test starts 1 unit after a REF edge
  int unsigned ref_edge = 0;

  always @(posedge clk) ref_edge++;

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // the sequencer starts from reset; tests of the loop alone turn it off first, long before it
  // leaves its bias wait of 200 periods
  task automatic reset_dut(input bit sequenced = 1'b0);
    rst_n = 1'b0;
    edges(3);
    rst_n = 1'b1;
    edges(20);
    check(dut.gains_current === 1'b1, "gains current 20 periods after reset");
    if (!sequenced) apb_write(CONTROL, MANUAL);
  endtask

  // apb3 master, two periods a transfer
  task automatic apb_transfer(input logic write, input logic [7:0] address,
                              input logic [31:0] data, output logic [31:0] read, output logic error);
    @(posedge clk); #1;
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = address; pwdata = data;
    @(posedge clk); #1;
    penable = 1'b1;
    #1;
    read  = prdata;
    error = pslverr;
    check(pready === 1'b1, "pready high in the access phase");
    @(posedge clk); #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] read;
    logic error;
    apb_transfer(1'b1, address, data, read, error);
    check(!error, $sformatf("write of %02h accepted", address));
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    logic error;
    apb_transfer(1'b0, address, '0, data, error);
    check(!error, $sformatf("read of %02h accepted", address));
  endtask

  // raw tdc bits for a code, in the convention of tdc_decode: a run of three arbiter hits from
  // the first hit, and the slow lap count (gray in half laps, two wrap bits) that the
  // transistor TDC holds at done for that hit
  function automatic logic [18:0] tdc_raw(input int code);
    logic [13:0] bits;
    int event_, first, count;
    // a run of three hits from the first, and the slow ring's lap ticks up to the run's end
    event_ = code + 3;
    first  = event_ % 14;
    count  = (event_ + 2 - 5 + 7) / 7;
    bits   = 14'(((7 << first) | (7 >> (14 - first))) & 14'h3FFF);
    return {bits, 5'(count)};
  endfunction

  logic [13:0] check_arb;
  logic [4:0]  check_lap;
  wire  [7:0]  check_code;

  tdc_decode check_decode (.arb(check_arb), .lap(check_lap), .sat_hi(1'b0), .sat_lo(1'b0),
                           .code(check_code));

  initial begin
    for (int code = 0; code < 150; code++) begin
      {check_arb, check_lap} = tdc_raw(code);
      #1;
      if (check_code !== 8'(code)) begin
        failures++;
        $display("FAIL tdc_raw(%0d) decodes to %0d", code, check_code);
      end
    end
  end

  // tdc model: what a test sets within 3 units after a REF edge is that edge's conversion;
  // done rises 4 units after the edge and the raw bits are garbled 1 unit later
  logic       tdc_running = 1'b0;
  int         tdc_code = 0;
  logic       tdc_high = 1'b0;
  logic       tdc_low = 1'b0;
  logic       tdc_missing = 1'b0;

  always @(posedge clk)
    if (tdc_running) begin
      #3;
      if (!tdc_missing) begin
        {arb, lap} = tdc_raw(tdc_code);
        sat_hi = tdc_high;
        sat_lo = tdc_low;
        #1 done = 1'b1;
        #1 {arb, lap, sat_hi, sat_lo} = 21'($urandom);
        #1 done = 1'b0;
      end
    end

  task automatic set_tdc(input int code, input logic high = 1'b0, input logic low = 1'b0,
                         input logic missing = 1'b0);
    tdc_code = code;
    tdc_high = high;
    tdc_low = low;
    tdc_missing = missing;
  endtask

  // dco current in fine LSB (a unit cell is 128 of them)
  function automatic int dco_total();
    return 128 * $countones(dco_u) + int'(dco_s);
  endfunction
