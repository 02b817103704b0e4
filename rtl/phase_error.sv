module phase_error (
  input  logic [7:0] target,
  input  logic [7:0] code,
  input  logic       fresh,
  input  logic       sat_hi,
  input  logic       sat_lo,
  output logic [6:0] code_effective,
  output logic       saturated
);
  logic saturated_high, saturated_low;

  logic [6:0] code_limited, twice_target;

  // codes above 127 lie beyond the +-500 ps range of any target up to 63 and read as 127,
  // which keeps the filter's multipliers at seven rows
  assign code_limited = code > 8'd127 ? 7'd127 : code[6:0];
  assign twice_target = target > 8'd63 ? 7'd127 : {target[5:0], 1'b0};

  // a missing done counts as saturated high; saturation reads as a code of twice the
  // target or of zero, so the error is plus or minus the target
  assign saturated_high = !fresh || sat_hi;
  assign saturated_low  = !saturated_high && sat_lo;
  assign saturated      = saturated_high || saturated_low;
  assign code_effective = saturated_high ? twice_target : saturated_low ? 7'd0 : code_limited;
endmodule
