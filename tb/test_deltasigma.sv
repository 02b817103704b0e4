
module test_deltasigma;
  `include "harness.svh"

  localparam int PERIODS = 1024;

  // fine codes in 1/256 LSB: whole part and fraction
  task automatic run_fraction(input int whole, input int fraction);
    int codes[PERIODS];
    int sum, high_count, low_count, run, longest_high, longest_low, expected_high, expected_low;
    int high;
    logic [31:0] word;

    apb_write(FINE_OVERRIDE, ENABLE | (whole << 16) | (fraction << 8));
    edges(4);
    apb_read(FINE, word);
    check(word[23:0] == 24'((whole << 16) | (fraction << 8)), "fine read-back equals the override");

    sum = 0;
    for (int period = 0; period < PERIODS; period++) begin
      codes[period] = dco_total() - 4 * 128;
      sum += codes[period];
      edges(1);
    end

    // mean exact over whole cycles of the modulator
    check(sum == PERIODS * whole + (PERIODS * fraction) / 256,
          $sformatf("mean of %0d + %0d/256 over %0d periods is %0d/%0d", whole, fraction,
                    PERIODS, sum, PERIODS));

    // first order: the code only takes the two neighbours, and neither repeats longer
    // than 256 / fraction or 256 / (256 - fraction) periods
    high = whole + 1;
    longest_high = 0;
    longest_low = 0;
    run = 0;
    for (int period = 0; period < PERIODS; period++) begin
      check(codes[period] == whole || codes[period] == high,
            $sformatf("code %0d is a neighbour of %0d + %0d/256", codes[period], whole, fraction));
      if (period > 0 && codes[period] == codes[period - 1]) run++;
      else run = 1;
      if (codes[period] == high) longest_high = run > longest_high ? run : longest_high;
      else                       longest_low = run > longest_low ? run : longest_low;
    end
    expected_low  = fraction == 0 ? PERIODS : (256 + fraction - 1) / fraction;
    expected_high = fraction == 0 ? 0 : (256 + (256 - fraction) - 1) / (256 - fraction);
    $display("fine %0d + %0d/256: mean %0.4f, longest runs %0d low, %0d high", whole, fraction,
             real'(sum) / PERIODS, longest_low, longest_high);
    check(longest_low <= expected_low, $sformatf("longest low run %0d <= %0d", longest_low, expected_low));
    check(longest_high <= expected_high, $sformatf("longest high run %0d <= %0d", longest_high, expected_high));
  endtask

  task automatic check_map(input int band);
    logic [9:0] units;
    int used;
    used = band > 9 ? 9 : band;
    apb_write(BAND_OVERRIDE, ENABLE | band);
    for (int code = 0; code < 256; code += 51) begin
      apb_write(FINE_OVERRIDE, ENABLE | (code << 16));
      edges(2);
      units = 10'((1 << used) - 1) | (code >= 128 ? 10'(1 << used) : 10'd0);
      check(dco_u === units && dco_s === 7'(code),
            $sformatf("band %0d fine %0d drives u %b s %0d", band, code, dco_u, dco_s));
    end
  endtask

  initial begin
    reset_dut();

    // the loop stays open: only the fine override drives the modulator
    run_fraction(100, 8);
    run_fraction(100, 248);
    run_fraction(100, 128);
    run_fraction(37, 1);
    run_fraction(200, 255);
    run_fraction(128, 0);
    run_fraction(0, 3);
    run_fraction(254, 77);

    // the dco pins follow the band and fine code map, band 12 clamped to 9
    check_map(0);
    check_map(4);
    check_map(9);
    check_map(12);
    finish_test("test_deltasigma");
  end
endmodule
