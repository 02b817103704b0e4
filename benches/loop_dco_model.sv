// Behavioural DCO and divider chain for the settling run of the two-run loop form: the DIV edge
// times follow the fine code with the frequency, fine gain and divider delay that loop.py
// measured on the transistors at the same corner.
module loop_dco_model #(
  parameter real F_PRESET     = 3.2e9,  // Hz at the preset code
  parameter real UNITS_PRESET = 0.0,    // DAC units at the preset: 122 a unit cell, 1 a sub-DAC LSB
  parameter real HZ_PER_UNIT  = 1.8e6,
  parameter int  CELL_UNITS   = 122,
  parameter int  MODULUS      = 32,
  parameter real DELAY_NS     = 1.0,    // DCO edge to DIV edge
  parameter real FIRST_NS     = 10.0    // time of the first DIV edge
) (
  input  logic [9:0] dco_u,
  input  logic [6:0] dco_s,
  output logic       div = 1'b0
);
  real  frequency = F_PRESET;
  real  cycles = 0.0;       // DCO cycles since the last DIV edge, before the divider's delay
  real  marked = 0.0;       // time of the last update, ns
  logic started = 1'b0;

  function automatic real code_frequency(input logic [9:0] cells, input logic [6:0] sub, input real old);
    if ((^{cells, sub}) === 1'bx) return old;
    return F_PRESET + HZ_PER_UNIT * (real'(CELL_UNITS * $countones(cells) + sub) - UNITS_PRESET);
  endfunction

  initial begin
    #(FIRST_NS - DELAY_NS);
    frequency = code_frequency(dco_u, dco_s, frequency);
    cycles = MODULUS;
    marked = $realtime;
    started = 1'b1;
  end

  always begin
    wait (started);
    fork
      begin
        #((MODULUS - cycles) / frequency * 1e9);
        cycles = 0.0;
        marked = $realtime;
        div <= #(DELAY_NS) 1'b1;
        div <= #(DELAY_NS + MODULUS / 2.0 / frequency * 1e9) 1'b0;
      end
      @(dco_u or dco_s) begin
        cycles = cycles + frequency * ($realtime - marked) * 1e-9;
        marked = $realtime;
        frequency = code_frequency(dco_u, dco_s, frequency);
      end
    join_any
    disable fork;
  end
endmodule
