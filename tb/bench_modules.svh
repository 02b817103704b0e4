// stand-in for the TDC decoder until rtl/tdc_decode.sv replaces it: code = 7 * lap + ones in arb[6:0]
module tdc_decode (
  input  logic [13:0] arb,
  input  logic [4:0]  lap,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        sat_hi,
  input  logic        sat_lo,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]  code
);
  logic [2:0] position;

  always_comb begin
    position = '0;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      position = position + 3'(arb[bit_index]);
  end

  assign code = 8'(lap) * 8'd7 + 8'(position);
endmodule
