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

  logic [3:0] first;
  logic [4:0] longest, run;
  logic       found;
  logic signed [9:0] periods;
  logic signed [9:0] events;

  always_comb begin
    first   = '0;
    longest = '0;
    found   = 1'b0;
    run     = '0;
    for (int i = 0; i < 14; i++) begin
      if (arb[i] && !arb[(i + 13) % 14]) begin
        run = '0;
        for (int k = 0; k < 14; k++)
          if (arb[(i + k) % 14] && run == 5'(k)) run = run + 5'd1;
        if (!found || run > longest) begin
          first   = 4'(i);
          longest = run;
          found   = 1'b1;
        end
      end
    end

    periods = (10'sd7 * signed'(10'(lap)) - signed'(10'(longest)) + 10'(TICK) - signed'(10'(first))
               + 10'sd28) / 10'sd14 - 10'sd2;
    events = 10'sd14 * periods + signed'(10'(first)) - 10'(OFFSET);

    if (sat_lo)
      code = 8'd0;
    else if (sat_hi || !found || longest == 5'd14)
      code = 8'd255;
    else if (events < 0)
      code = 8'd0;
    else if (events > 10'sd254)
      code = 8'd254;
    else
      code = 8'(events);
  end
endmodule
