// raw tdc bits to the interval in steps. The first hit is where the longest circular run
// of arbiter hits starts; the lap count (gray in half laps, two wrap bits) gives the laps
// before it. code 0 is a stop at the start; sat_lo gives 0, sat_hi or a pattern without a
// first hit gives 255.
module tdc_decode (
  input  logic [13:0] arb,
  input  logic [4:0]  lap,
  input  logic        sat_hi,
  input  logic        sat_lo,
  output logic [7:0]  code
);
  // first hit at zero interval, in events
  localparam int OFFSET = 3;

  logic [3:0] first;
  logic [4:0] longest, run;
  logic       found;
  logic [2:0] half;
  logic [1:0] wrap;
  logic [4:0] count;
  logic [2:0] gray;
  logic [1:0] wraps;

  logic signed [9:0] laps, events;

  assign gray  = lap[2:0];
  assign wraps = lap[4:3];

  always_comb begin
    first   = '0;
    longest = '0;
    found   = 1'b0;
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

    // slow lap count in half laps: lap2..lap0 gray, lap4 lap3 the wraps of eight
    case (gray)
      3'b000: half = 3'd0;
      3'b001: half = 3'd1;
      3'b011: half = 3'd2;
      3'b010: half = 3'd3;
      3'b110: half = 3'd4;
      3'b111: half = 3'd5;
      3'b101: half = 3'd6;
      default: half = 3'd7;
    endcase
    // lap3 toggles at each wrap and lap4 follows its rise; lap3 up with lap4 still down is
    // the first wrap with its ripple unfinished (a third wrap is past any conversion)
    case (wraps)
      2'b00: wrap = 2'd0;
      2'b10: wrap = 2'd2;
      default: wrap = 2'd1;
    endcase
    // the start is always counted: a zero count is the first wrap before lap3 follows
    count = {wrap, half};
    if (count == 5'd0) count = 5'd8;

    // the lap counts stop a few events after the first hit: a boundary (events 5 and 13 of
    // each lap) up to two events past it is expected in the count, and one more may have got in
    laps   = (signed'(10'(count)) - 10'sd1 - ((first >= 4'd3) ? 10'sd1 : 10'sd0)
              - ((first >= 4'd11) ? 10'sd1 : 10'sd0)) >>> 1;
    events = 10'sd14 * laps + signed'(10'(first)) - 10'(OFFSET);

    if (sat_lo)
      code = 8'd0;
    else if (sat_hi || !found)
      code = 8'd255;
    else if (events < 0)
      code = 8'd0;
    else if (events > 10'sd254)
      code = 8'd254;
    else
      code = 8'(events);
  end
endmodule
