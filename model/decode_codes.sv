// raw tdc words, one a line (bit 0 up: arb0..13, lap0..4, sat_hi, sat_lo), to the codes that
// tdc_decode reads from them
module decode_codes;
  logic [13:0] arb;
  logic [4:0]  lap;
  logic        sat_hi, sat_lo;
  logic [7:0]  code;

  tdc_decode decode (.arb, .lap, .sat_hi, .sat_lo, .code);

  initial begin
    string words, codes;
    int    source, target, word;
    if (!$value$plusargs("words=%s", words) || !$value$plusargs("codes=%s", codes))
      $fatal(1, "decode_codes: +words= and +codes= are needed");
    source = $fopen(words, "r");
    target = $fopen(codes, "w");
    if (source == 0 || target == 0) $fatal(1, "decode_codes: can't open %s or %s", words, codes);
    while ($fscanf(source, "%d", word) == 1) begin
      {sat_lo, sat_hi, lap, arb} = 21'(word);
      #1 $fdisplay(target, "%0d", code);
    end
    $fclose(target);
    $finish;
  end
endmodule
