// Behavioural DCO and divider chain for the settling run of the two-run loop form: the DIV edge
// times follow the fine code through the frequencies that loop.py measured on the transistors
// at the same corner, at eight fine codes of the preset band in rising order, joined by straight
// lines within each half of the sub-DAC (below 128 and from 128), so the fold at 127 to 128 is
// the measured one; DIV follows the DCO cycles by the divider chain's measured delay.
module loop_dco_model #(
  parameter int  BAND     = 5,
  parameter int  CODE_0 = 32,  CODE_1 = 96,  CODE_2 = 127, CODE_3 = 128,
  parameter int  CODE_4 = 160, CODE_5 = 188, CODE_6 = 204, CODE_7 = 224,
  parameter real F_0 = 3.0e9,  F_1 = 3.1e9,  F_2 = 3.15e9, F_3 = 3.15e9,
  parameter real F_4 = 3.2e9,  F_5 = 3.25e9, F_6 = 3.28e9, F_7 = 3.3e9,
  parameter int  MODULUS  = 32,
  parameter real DELAY_NS = 1.0,     // DCO edge to DIV edge
  parameter real FIRST_NS = 10.0     // time of the first DIV edge
) (
  input  logic [9:0] dco_u,
  input  logic [6:0] dco_s,
  output logic       div = 1'b0
);
  function automatic int code_at(input int index);
    case (index)
      0: return CODE_0;  1: return CODE_1;  2: return CODE_2;  3: return CODE_3;
      4: return CODE_4;  5: return CODE_5;  6: return CODE_6;  default: return CODE_7;
    endcase
  endfunction

  function automatic real frequency_at(input int index);
    case (index)
      0: return F_0;  1: return F_1;  2: return F_2;  3: return F_3;
      4: return F_4;  5: return F_5;  6: return F_6;  default: return F_7;
    endcase
  endfunction

  real  frequency;
  real  cycles = 0.0;       // DCO cycles since the last DIV edge, before the divider's delay
  real  marked = 0.0;       // time of the last update, ns
  logic started = 1'b0;

  // the line through the measured points next to the code, on the code's side of 128
  function automatic real on_line(input real code);
    int first, last, low;
    first = -1;
    last = -1;
    for (int index = 0; index < 8; index++)
      if ((code_at(index) >= 128) == (code >= 128.0)) begin
        if (first < 0) first = index;
        last = index;
      end
    low = first;
    for (int index = first; index < last; index++)
      if (real'(code_at(index)) <= code) low = index;
    if (low == last) low = last - 1;
    return frequency_at(low) + (frequency_at(low + 1) - frequency_at(low)) * (code - real'(code_at(low)))
         / real'(code_at(low + 1) - code_at(low));
  endfunction

  function automatic real code_frequency(input logic [9:0] cells, input logic [6:0] sub, input real old);
    logic [9:0] below;
    if ((^{cells, sub}) === 1'bx) return old;
    below = 10'((11'b1 << BAND) - 1);
    if ((cells & ~(10'b1 << BAND)) != below) begin
      $display("LOOP_LOGIC_ERROR the DCO model holds band %0d only, cells %b", BAND, cells);
      return old;
    end
    return on_line(real'(cells[BAND] * 128 + sub));
  endfunction

  initial begin
    frequency = frequency_at(3);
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
