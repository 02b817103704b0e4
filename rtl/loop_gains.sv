module loop_gains #(
  parameter logic [15:0] GAIN_START      = 16'd4915,
  parameter logic [1:0]  BANDWIDTH_START = 2'd1,
  parameter logic [7:0]  TARGET_START    = 8'd42
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] gain,
  input  logic [1:0]  bandwidth,
  input  logic [11:0] target,
  output logic [19:0] proportional_acquisition,
  output logic [23:0] integral_acquisition,
  output logic [19:0] proportional_tracking,
  output logic [23:0] integral_tracking,
  output logic [27:0] proportional_acquisition_offset,
  output logic [31:0] integral_acquisition_offset,
  output logic [27:0] proportional_tracking_offset,
  output logic [31:0] integral_tracking_offset,
  output logic [11:0] target_used,
  output logic        current
);
  // alpha + rho and rho in Q0.24 (z-domain design with two periods of latency, zeta 1.5)
  localparam logic [23:0] ACQUISITION_SUM = 24'd3534959;
  localparam logic [23:0] ACQUISITION_RHO = 24'd78853;

  function automatic logic [23:0] tracking_numerator(input logic proportional, input logic [1:0] setting);
    case ({proportional, setting})
      3'b1_00: return 24'd826446;
      3'b1_01: return 24'd1439485;
      3'b1_10: return 24'd1936762;
      3'b1_11: return 24'd2298479;
      3'b0_00: return 24'd4362;
      3'b0_01: return 24'd13422;
      3'b0_10: return 24'd24159;
      default: return 24'd33554;
    endcase
  endfunction

  // the divider's result, for the reset values
  function automatic logic [27:0] divide(input logic [23:0] numerator, input logic [15:0] divisor);
    logic [37:0] dividend;
    dividend = {numerator, 14'b0};
    if ({6'b0, dividend[37:28]} >= divisor) return '1;
    return 28'(dividend / {22'b0, divisor});
  endfunction

  function automatic logic [23:0] integral_field(input logic [27:0] quotient);
    return quotient[27:24] != 4'b0 ? '1 : quotient[23:0];
  endfunction

  // gains of the start codes, in use from reset
  localparam logic [27:0] START_ACQUISITION_SUM = divide(ACQUISITION_SUM, GAIN_START);
  localparam logic [27:0] START_TRACKING_SUM    = divide(tracking_numerator(1'b1, BANDWIDTH_START), GAIN_START);
  localparam logic [19:0] START_PROPORTIONAL_ACQUISITION = START_ACQUISITION_SUM[27:8];
  localparam logic [23:0] START_INTEGRAL_ACQUISITION     = integral_field(divide(ACQUISITION_RHO, GAIN_START));
  localparam logic [19:0] START_PROPORTIONAL_TRACKING    = START_TRACKING_SUM[27:8];
  localparam logic [23:0] START_INTEGRAL_TRACKING        =
    integral_field(divide(tracking_numerator(1'b0, BANDWIDTH_START), GAIN_START));

  typedef enum logic [1:0] {IDLE, DIVIDE, MULTIPLY} state_t;

  state_t      state;
  logic        mismatch, start, launch, last;
  logic [15:0] gain_done;
  logic [1:0]  bandwidth_done;
  logic [11:0] target_done;
  logic [1:0]  term, dividing;
  logic [2:0]  pair;
  logic        busy;
  logic [23:0] numerator;
  logic [27:0] quotient;
  logic [23:0] field, field_held;
  logic [35:0] product, product_next;

  assign mismatch = gain != gain_done || bandwidth != bandwidth_done || target != target_done;
  assign current  = state == IDLE && !mismatch;

  // terms in turn: (alpha + rho)/G and rho/G of acquisition, then of tracking
  assign dividing = state == MULTIPLY ? term + 1'b1 : term;

  assign numerator = dividing == 2'd0 ? ACQUISITION_SUM
                   : dividing == 2'd1 ? ACQUISITION_RHO
                   : tracking_numerator(dividing == 2'd2, bandwidth_done);

  // quotients in Q4.24; proportional gains keep Q4.16, integral gains Q0.24
  gain_divider divider (
    .clk, .rst_n, .start, .numerator, .divisor(gain_done), .busy, .quotient);

  assign field = term[0] ? integral_field(quotient) : {4'b0, quotient[27:8]};

  // the product with the target (Q8.4), two bits a clock; the target's fraction bits leave
  // the product four bits to the right
  assign product_next = (product << 2) + 36'(field_held) * 36'(target_done[2 * pair +: 2]);
  assign last         = state == MULTIPLY && pair == 3'd0;
  assign start        = launch || (last && term != 2'd3 && !mismatch);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      launch         <= 1'b0;
      gain_done      <= GAIN_START;
      bandwidth_done <= BANDWIDTH_START;
      target_done    <= {TARGET_START, 4'b0};
      term           <= '0;
      pair           <= '0;
      product        <= '0;
      field_held     <= '0;
    end else begin
      launch <= 1'b0;
      case (state)
        IDLE:
          if (mismatch) begin
            state          <= DIVIDE;
            launch         <= 1'b1;
            gain_done      <= gain;
            bandwidth_done <= bandwidth;
            target_done    <= target;
            term           <= '0;
          end
        DIVIDE:
          if (mismatch)                state <= IDLE;
          else if (!launch && !busy) begin
            state      <= MULTIPLY;
            pair       <= 3'd5;
            product    <= '0;
            field_held <= field;
          end
        default: begin
          product <= product_next;
          pair    <= pair - 1'b1;
          if (last) begin
            term <= term + 1'b1;
            if (term == 2'd3 || mismatch) state <= IDLE;
            else                          state <= DIVIDE;
          end
        end
      endcase
    end

  // each gain changes on the same edge as its product with the target
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      target_used                     <= {TARGET_START, 4'b0};
      proportional_acquisition        <= START_PROPORTIONAL_ACQUISITION;
      integral_acquisition            <= START_INTEGRAL_ACQUISITION;
      proportional_tracking           <= START_PROPORTIONAL_TRACKING;
      integral_tracking               <= START_INTEGRAL_TRACKING;
      proportional_acquisition_offset <= 28'(START_PROPORTIONAL_ACQUISITION * TARGET_START);
      integral_acquisition_offset     <= 32'(START_INTEGRAL_ACQUISITION * TARGET_START);
      proportional_tracking_offset    <= 28'(START_PROPORTIONAL_TRACKING * TARGET_START);
      integral_tracking_offset        <= 32'(START_INTEGRAL_TRACKING * TARGET_START);
    end else if (last)
      case (term)
        2'd0: {proportional_acquisition, proportional_acquisition_offset} <= {field_held[19:0], product_next[31:4]};
        2'd1: {integral_acquisition, integral_acquisition_offset}         <= {field_held, product_next[35:4]};
        2'd2: {proportional_tracking, proportional_tracking_offset}       <= {field_held[19:0], product_next[31:4]};
        default: begin
          {integral_tracking, integral_tracking_offset} <= {field_held, product_next[35:4]};
          target_used <= target_done;
        end
      endcase
endmodule
