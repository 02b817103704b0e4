// Known answers of the DCO, divider and TDC models for the parameter files that
// tests/test_model_sv.py writes: F(n) = 2.0 GHz + 1 MHz n cold and 2.2 GHz + 1 MHz n hot, cell 5
// 122 LSB cold and 124 hot, the others 128; divider delay 0.9 ns cold and 1.2 ns hot; TDC rings giving a
// 12 ps step cold and 14 ps hot, swept step 12.5 ps at 27 C, offset 20 ps, INL +1 at code 30,
// done after 1 ns + 60 ps a code.
`timescale 1ns/1fs
module check_models;
  logic [9:0] dco_u = 10'b01_1111_1111;
  logic [6:0] dco_s = 7'd54;
  logic [1:0] div_m = 2'b10;
  real        temperature = -40.0, noise_hz = 0.0, jitter_ns = 0.0;
  real        frequency, phase, marked;
  logic       div;

  dco_model dco (.dco_u, .dco_s, .temperature, .noise_hz, .frequency, .phase, .marked);

  divider_model divider (.div_m, .frequency, .phase, .marked, .temperature, .jitter_ns, .div);

  logic        start = 1'b0, stop = 1'b0, cal = 1'b0, win = 1'b0;
  logic [4:0]  lim = 5'd10;
  real         jitter_ps = 0.0;
  logic [13:0] arb;
  logic [4:0]  lap;
  logic        done, sat_hi, sat_lo;
  logic [12:0] cs, cf;
  int          code;
  logic [7:0]  decoded;

  tdc_model tdc (.start, .stop, .lim, .cal, .win, .temperature, .jitter_ps, .arb, .lap, .done, .sat_hi,
                 .sat_lo, .cs, .cf, .code);

  tdc_decode decode (.arb, .lap, .sat_hi, .sat_lo, .code(decoded));

  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value > expected - tolerance && value < expected + tolerance;
  endfunction

  real div_edges[$];
  always @(posedge div) div_edges.push_back($realtime);

  real done_at = 0.0;
  always @(posedge done) done_at = $realtime;

  // one conversion: START at `at`, STOP tau ps later (or none); returns after done's time
  task automatic convert(input real at, input real tau_ps, input bit with_stop);
    #(at - $realtime) start = 1'b1;
    if (with_stop) begin
      #(tau_ps / 1000.0) stop = 1'b1;
      #2 stop = 1'b0;
    end
    #3 start = 1'b0;
    #(at + 8.0 - $realtime);
  endtask

  initial begin
    // divider: n = 8 x 128 + 122 + 54 = 1200 gives 3.2 GHz cold, DIV every 10 ns, 0.9 ns late
    #25;
    check(near(frequency, 3.2e9, 1.0), $sformatf("dco at n = 1200, -40 C: %f Hz", frequency));
    check(div_edges.size() == 2, $sformatf("%0d DIV edges in 25 ns", div_edges.size()));
    check(near(div_edges[0], 10.9, 1e-5), $sformatf("first DIV edge at %f ns", div_edges[0]));
    check(near(div_edges[1], 20.9, 1e-5), $sformatf("second DIV edge at %f ns", div_edges[1]));

    // dco: n = 5 x 128 + 10, at both ends and between them
    dco_u = 10'b00_0001_1111;
    dco_s = 7'd10;
    #1 check(near(frequency, 2.65e9, 1.0), $sformatf("dco at n = 650, -40 C: %f Hz", frequency));
    temperature = 125.0;
    #1 check(near(frequency, 2.85e9, 1.0), $sformatf("dco at n = 650, 125 C: %f Hz", frequency));
    temperature = 42.5;
    #1 check(near(frequency, 2.75e9, 1.0), $sformatf("dco at n = 650, 42.5 C: %f Hz", frequency));

    // the small cell 5 folds the code back by 5 LSB where it takes over from the sub-DAC
    temperature = -40.0;
    dco_s = 7'd127;
    #1 check(near(frequency, 2.767e9, 1.0), $sformatf("dco at band 5 fine 127: %f Hz", frequency));
    dco_u = 10'b00_0011_1111;
    dco_s = 7'd0;
    #1 check(near(frequency, 2.762e9, 1.0), $sformatf("dco at band 5 fine 128: %f Hz", frequency));
    temperature = 125.0;
    #1 check(near(frequency, 2.964e9, 1.0), $sformatf("dco at band 5 fine 128, 125 C: %f Hz", frequency));
    temperature = -40.0;

    // divider delay at 125 C: n = 8 x 128 + 124 + 52 = 1200 gives 3.4 GHz
    dco_u = 10'b01_1111_1111;
    dco_s = 7'd52;
    div_edges.delete();
    temperature = 125.0;
    #30;
    check(div_edges.size() >= 3 && near(div_edges[div_edges.size() - 1] - div_edges[div_edges.size() - 2], 32.0 / 3.4, 1e-5),
          $sformatf("DIV period at 3.4 GHz (125 C): %0d edges", div_edges.size()));

    // tdc at 27 C: step 12.5 ps, offset 20 ps
    temperature = 27.0;
    convert(200.0, 20.0 + 12.5 * 10.4, 1'b1);
    check(code == 10 && decoded == 8'd10, $sformatf("code %0d, decoded %0d for 10.4 steps", code, decoded));
    check(near(done_at, 201.6, 1e-4), $sformatf("done at %f ns for code 10", done_at));
    convert(220.0, 20.0 + 12.5 * 30.5, 1'b1);
    check(code == 31 && decoded == 8'd31, $sformatf("code %0d for 30.5 steps, INL +1", code));
    convert(240.0, 20.0 + 12.5 * 75.0, 1'b1);
    check(code == 255 && sat_hi && decoded == 8'd255, $sformatf("code %0d beyond 70 steps", code));
    check(near(done_at, 245.2 + 0.05, 1e-4), $sformatf("done at %f ns at the lap limit", done_at));
    convert(260.0, 0.0, 1'b0);
    check(code == 255 && sat_hi && near(done_at, 265.25, 1e-4), "a missing STOP ends at the lap limit");
    #(279.0 - $realtime) stop = 1'b1;
    #1 stop = 1'b0;
    convert(280.0, 0.0, 1'b0);
    check(code == -1 && sat_lo && decoded == 8'd0, $sformatf("code %0d for a STOP before START", code));

    // at 125 C the step is 12.5 x 14 / 12.812 ps
    temperature = 125.0;
    convert(300.0, 20.0 + 12.5 * 14.0 / (12.0 + 2.0 * 67.0 / 165.0) * 50.5, 1'b1);
    check(code == 50, $sformatf("code %0d for 50.5 steps at 125 C", code));

    // calibration at 27 C: 2560 ns over ring periods of 868.42 and 689.05 ps
    temperature = 27.0;
    cal = 1'b1;
    #40 win = 1'b1;
    #2560 win = 1'b0;
    #20;
    check(cs >= 2947 && cs <= 2948, $sformatf("slow count %0d", cs));
    check(cf >= 3715 && cf <= 3716, $sformatf("fast count %0d", cf));
    check(!done, "no conversion in calibration");
    cal = 1'b0;
    #1 check(cs == 0 && cf == 0, "counts cleared with cal low");

    if (failures == 0) $display("PASS check_models");
    $finish;
  end
endmodule
