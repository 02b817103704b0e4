// raw tdc bits to the interval in steps. Arbiter e compares event e (mod 14) of both rings, at
// ring position e mod 7. The first hit is where the longest circular run of hits starts, and the
// run ends where the window closed. lap is the binary count of slow-ring ticks at position 5
// up to the last hit and at most one more, so the first hit's event, first + 14 q, is the one
// whose run puts the count in that pair, whatever the latency of the freeze.
// code 0 is a stop at the start; sat_lo gives 0, sat_hi or a pattern without a first hit 255.
module tdc_decode (
  input  logic [13:0] arb,
  input  logic [4:0]  lap,
  input  logic        sat_hi,
  input  logic        sat_lo,
  output logic [7:0]  code
);
  // event of the first hit at zero interval, and the ring position of the lap tick
  localparam int OFFSET = 3;
  localparam int TICK = 5;

  // decoded in parallel, since the code reaches the loop filter within the same REF period:
  // window[i][l - 1], the l arbiters from i on (circularly) are all hits
  logic [13:0] window [14];
  // at_least[l - 1]: some run of hits is l long or longer
  logic [13:0] at_least, start, chosen, taken, winner;
  logic        found;
  logic [3:0]  half;
  logic        odd;
  logic [7:0]  candidate [14][3];
  logic [7:0]  events;

  // a run of hits from i is k long at most
  function automatic logic at_most(input logic [13:0] run, input int k);
    if (k < 0)   return 1'b0;
    if (k >= 13) return 1'b1;
    return !run[k];
  endfunction

  // 14 h + e limited below at 0, for a constant e
  function automatic logic [7:0] limited(input logic [3:0] h, input logic signed [8:0] e);
    logic signed [8:0] sum;
    sum = signed'(9'(14 * h)) + e;
    return sum < 0 ? 8'd0 : 8'(sum);
  endfunction

  assign {half, odd} = lap;

  always_comb begin
    for (int i = 0; i < 14; i++) begin
      window[i][0] = arb[i];
      for (int l = 1; l < 14; l++)
        window[i][l] = window[i][l - 1] && arb[(i + l) % 14];
      start[i] = arb[i] && !arb[(i + 13) % 14];
    end
    for (int l = 0; l < 14; l++) begin
      at_least[l] = 1'b0;
      for (int i = 0; i < 14; i++) at_least[l] = at_least[l] || window[i][l];
    end
    // a pattern of all hits has no start
    found = |start;
    // the first start whose run is as long as any
    for (int i = 0; i < 14; i++) chosen[i] = start[i] && &(window[i] | ~at_least);
    // each start sees all earlier ones at once rather than through a chain
    for (int i = 0; i < 14; i++) taken[i] = |(chosen & ((14'd1 << i) - 14'd1));
    winner = chosen & ~taken;

    // events = 14 periods + first - OFFSET, periods = (7 lap - longest + TICK - first + 28) / 14 - 2;
    // with lap = 2 half + odd, periods = half + p - 2, p being 2 for 7 odd + 33 - longest - first
    // >= 28, 1 for >= 14, else 0. Each start's three results, limited at 0, are formed beside
    // the choice of the start, and its run's bounds pick one; they stay below 221, so the limit of
    // 254 never applies
    events = '0;
    for (int i = 0; i < 14; i++) begin
      for (int p = 0; p < 3; p++) candidate[i][p] = limited(half, 9'(14 * p + i - 28 - OFFSET));
      if (winner[i]) begin
        if (odd ? at_most(window[i], TICK + 7 - i) : at_most(window[i], TICK - i))
          events = events | candidate[i][2];
        else if (odd ? at_most(window[i], TICK + 21 - i) : at_most(window[i], TICK + 14 - i))
          events = events | candidate[i][1];
        else
          events = events | candidate[i][0];
      end
    end

    if (sat_lo)
      code = 8'd0;
    else if (sat_hi || !found)
      code = 8'd255;
    else
      code = events;
  end
endmodule
