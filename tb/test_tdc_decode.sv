// the decoder against raw bits captured from transistor runs of the tdc, with the codes
// that benches/tdc_post.py decodes from the same bits
module test_tdc_decode;
  logic [13:0] arb;
  logic [4:0]  lap;
  logic        sat_hi, sat_lo;
  logic [7:0]  code;
  int          expected, file, fields, count, failures;

  tdc_decode dut (.arb, .lap, .sat_hi, .sat_lo, .code);

  initial begin
    count = 0;
    failures = 0;
    file = $fopen("tests/cases/tdc_vectors.txt", "r");
    if (file == 0) begin
      $display("FAIL cannot open tests/cases/tdc_vectors.txt");
      $finish;
    end
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %b %d %d %d\n", arb, lap, sat_hi, sat_lo, expected);
      if (fields == 5) begin
        #1;
        count++;
        if (code !== 8'(expected)) begin
          failures++;
          $display("FAIL arb %014b lap %05b sat %0d%0d: code %0d, expected %0d",
                   arb, lap, sat_hi, sat_lo, code, expected);
        end
      end else if (fields > 0) begin
        failures++;
        $display("FAIL unreadable vector after %0d", count);
      end else begin
        fields = $fgetc(file);
      end
    end
    $fclose(file);
    if (count < 50)
      $display("FAIL only %0d vectors", count);
    else if (failures == 0)
      $display("PASS tdc_decode: %0d vectors", count);
    $finish;
  end
endmodule
