module loop_filter #(
  parameter logic [3:0]  RESET_BAND = 4'd4,
  parameter logic [23:0] RESET_FINE = 24'h80_0000
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              loop_enable,
  input  logic              gains_current,
  input  logic              gear_auto,
  input  logic              gear_override_enable,
  input  logic              gear_override,
  input  logic              fine_override_enable,
  input  logic [23:0]       fine_override,
  input  logic [19:0]       proportional_acquisition,
  input  logic [23:0]       integral_acquisition,
  input  logic [19:0]       proportional_tracking,
  input  logic [23:0]       integral_tracking,
  input  logic [27:0]       proportional_acquisition_offset,
  input  logic [31:0]       integral_acquisition_offset,
  input  logic [27:0]       proportional_tracking_offset,
  input  logic [31:0]       integral_tracking_offset,
  input  logic [6:0]        code_effective,
  input  logic signed [8:0] error,
  input  logic              saturated,
  input  logic [3:0]        band,
  output logic              closed,
  output logic              gear,
  output logic [23:0]       fine_average,
  output logic [7:0]        fine,
  output logic [9:0]        dco_u,
  output logic [6:0]        dco_s
);
  localparam logic       ACQUISITION   = 1'b0;
  localparam logic       TRACKING      = 1'b1;
  localparam int         SETTLED       = 32;
  localparam logic [7:0] GEAR_WINDOW   = 8'd2;
  localparam logic [7:0] SETTLE_WINDOW = 8'd4;

  // gear and loop state
  logic       closed_next;
  logic       gear_wanted, gear_next;
  logic [5:0] settle_count;
  logic [7:0] magnitude;

  assign magnitude   = error < 0 ? 8'(-error) : 8'(error);
  assign closed_next = loop_enable && !fine_override_enable && (closed || gains_current);

  // bumpless: the integrator is left alone and the gear moves only at small error
  always_comb
    if (gear_override_enable)                           gear_wanted = gear_override;
    else if (gear_auto && settle_count == SETTLED[5:0]) gear_wanted = TRACKING;
    else                                                gear_wanted = gear;

  assign gear_next = !closed ? (gear_override_enable ? gear_override : ACQUISITION)
                   : (!saturated && magnitude <= GEAR_WINDOW) ? gear_wanted : gear;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      closed       <= 1'b0;
      gear         <= ACQUISITION;
      settle_count <= '0;
    end else begin
      closed <= closed_next;
      gear   <= gear_next;
      if (!closed || saturated || magnitude > SETTLE_WINDOW) settle_count <= '0;
      else if (settle_count != SETTLED[5:0])                  settle_count <= settle_count + 1'b1;
    end

  // gains in use and their products with the target, zero while the loop is open; they are
  // registered so that no gear select lies on the error path, and the products leave only
  // the code to multiply there
  logic [19:0] proportional;
  logic [27:0] proportional_offset;
  logic [23:0] integral;
  logic [31:0] integral_offset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      proportional        <= '0;
      proportional_offset <= '0;
      integral            <= '0;
      integral_offset     <= '0;
    end else if (!closed_next) begin
      proportional        <= '0;
      proportional_offset <= '0;
      integral            <= '0;
      integral_offset     <= '0;
    end else if (gear_next == TRACKING) begin
      proportional        <= proportional_tracking;
      proportional_offset <= proportional_tracking_offset;
      integral            <= integral_tracking;
      integral_offset     <= integral_tracking_offset;
    end else begin
      proportional        <= proportional_acquisition;
      proportional_offset <= proportional_acquisition_offset;
      integral            <= integral_acquisition;
      integral_offset     <= integral_acquisition_offset;
    end

  // integrator in Q8.24; the fine code in Q8.16 takes the proportional term and the
  // delta-sigma accumulator in one sum, so the error passes a single adder tree
  logic signed [34:0] integrator_sum;
  logic        [31:0] integrator, base;
  logic        [26:0] proportional_product;
  logic        [30:0] integral_product;
  logic        [7:0]  accumulator;
  logic signed [30:0] fine_sum;
  logic        [7:0]  code;
  logic        [9:0]  units;

  // the integrator register keeps the sum unclamped; the clamp acts as it is read, away
  // from the error path
  assign integrator = integrator_sum < 0 ? '0
                    : integrator_sum > 35'sh0_FFFF_FFFF ? '1 : integrator_sum[31:0];
  assign base       = !closed && fine_override_enable ? {fine_override, 8'b0} : integrator;

  assign proportional_product = code_effective * proportional;
  assign integral_product     = code_effective * integral;
  assign fine_sum = $signed({7'b0, base[31:8]}) + $signed({4'b0, proportional_product})
                  - $signed({3'b0, proportional_offset}) + $signed({15'b0, accumulator, 8'b0});

  // clamp at the rails until drift tracking moves the band
  assign code         = fine_sum < 0 ? '0 : fine_sum > 31'sh0FF_FFFF ? '1 : fine_sum[23:16];
  assign units        = ((10'b1 << band) - 10'b1) | (code[7] ? 10'b1 << band : 10'b0);
  assign fine_average = integrator[31:8];

  localparam logic [9:0] RESET_UNITS = 10'((11'b1 << (RESET_BAND + RESET_FINE[23])) - 1'b1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator_sum <= $signed({3'b0, RESET_FINE, 8'b0});
      accumulator    <= '0;
      fine           <= RESET_FINE[23:16];
      dco_u          <= RESET_UNITS;
      dco_s          <= RESET_FINE[22:16];
    end else begin
      integrator_sum <= $signed({3'b0, base}) + $signed({4'b0, integral_product})
                      - $signed({3'b0, integral_offset});
      accumulator    <= fine_sum[15:8];
      fine           <= code;
      dco_u          <= units;
      dco_s          <= code[6:0];
    end
endmodule
