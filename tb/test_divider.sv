module test_divider;
  logic clk = 1'b0, rst_n;

  initial rst_n = 1'b0;
  int   failures = 0, checks = 0;

  always #5 clk = ~clk;

  // the widths in use, and an odd dividend width
  logic        start_a = 1'b0, busy_a, done_a, exact_a, zero_a;
  logic [31:0] dividend_a, quotient_a;
  logic [15:0] divisor_a;
  logic        start_b = 1'b0, busy_b, done_b, exact_b, zero_b;
  logic [43:0] dividend_b, quotient_b;
  logic [30:0] divisor_b;
  logic        start_c = 1'b0, busy_c, done_c, exact_c, zero_c;
  logic [20:0] dividend_c, quotient_c;
  logic [7:0]  divisor_c;

  serial_divider #(.DIVIDEND_BITS(32), .DIVISOR_BITS(16)) a (
    .clk, .rst_n, .start(start_a), .dividend(dividend_a), .divisor(divisor_a), .busy(busy_a),
    .done(done_a), .quotient(quotient_a), .exact(exact_a), .by_zero(zero_a));
  serial_divider #(.DIVIDEND_BITS(44), .DIVISOR_BITS(31)) b (
    .clk, .rst_n, .start(start_b), .dividend(dividend_b), .divisor(divisor_b), .busy(busy_b),
    .done(done_b), .quotient(quotient_b), .exact(exact_b), .by_zero(zero_b));
  serial_divider #(.DIVIDEND_BITS(21), .DIVISOR_BITS(8)) c (
    .clk, .rst_n, .start(start_c), .dividend(dividend_c), .divisor(divisor_c), .busy(busy_c),
    .done(done_c), .quotient(quotient_c), .exact(exact_c), .by_zero(zero_c));

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic divide(input longint unsigned dividend, input longint unsigned divisor);
    int clocks;
    @(negedge clk);
    dividend_a = 32'(dividend); divisor_a = 16'(divisor);
    dividend_b = 44'(dividend); divisor_b = 31'(divisor);
    dividend_c = 21'(dividend); divisor_c = 8'(divisor);
    start_a = 1'b1; start_b = 1'b1; start_c = 1'b1;
    @(negedge clk);
    start_a = 1'b0; start_b = 1'b0; start_c = 1'b0;
    clocks = 1;
    while ((busy_a || busy_b || busy_c) && clocks < 40) begin
      @(negedge clk);
      clocks++;
    end
    check(clocks == 23, $sformatf("the widest divider is done in 22 clocks after its start, not %0d", clocks - 1));
    check(zero_a == (16'(divisor) == 0) && (16'(divisor) == 0 ? quotient_a == '1
          : quotient_a == 32'(dividend) / 32'(16'(divisor)) && exact_a == (32'(dividend) % 32'(16'(divisor)) == 0)),
          $sformatf("32/16: %0d / %0d gives %0d", 32'(dividend), 16'(divisor), quotient_a));
    check(zero_b == (31'(divisor) == 0) && (31'(divisor) == 0 ? quotient_b == '1
          : quotient_b == 44'(dividend) / 44'(31'(divisor)) && exact_b == (44'(dividend) % 44'(31'(divisor)) == 0)),
          $sformatf("44/31: %0d / %0d gives %0d", 44'(dividend), 31'(divisor), quotient_b));
    check(zero_c == (8'(divisor) == 0) && (8'(divisor) == 0 ? quotient_c == '1
          : quotient_c == 21'(dividend) / 21'(8'(divisor)) && exact_c == (21'(dividend) % 21'(8'(divisor)) == 0)),
          $sformatf("21/8: %0d / %0d gives %0d", 21'(dividend), 8'(divisor), quotient_c));
  endtask

  initial begin
    int seed;
    seed = 7;
    #12 rst_n = 1'b1;
    divide(655360000, 2121);
    divide(2048000, 3076);
    divide(100, 7);
    divide(98, 7);
    divide(1, 1);
    divide(64'hFFF_FFFF_FFFF, 1);
    divide(64'hFFF_FFFF_FFFF, 31'h7FFF_FFFF);
    divide(12345, 0);
    divide(0, 9);
    for (int index = 0; index < 300; index++)
      divide({32'($random(seed)), 32'($random(seed))}, index % 3 == 0 ? longint'($random(seed) & 8'hFF)
                                                        : longint'($random(seed)));
    if (failures == 0) $display("PASS test_divider: %0d checks", checks);
    else               $display("FAIL test_divider: %0d of %0d checks failed", failures, checks);
    $finish;
  end
endmodule
