module loop_filter #(
  parameter logic [3:0]  RESET_BAND = 4'd4,
  parameter logic [23:0] RESET_FINE = 24'h80_0000
) (
  input  logic               clk,
  input  logic               rst_n,

  // loop state and gear
  input  logic               close_request,
  input  logic               coast,
  input  logic               integrate,
  input  logic               gains_current,
  input  logic               gear_auto,
  input  logic               gear_sequenced,
  input  logic               gear_request,
  input  logic               gear_override_enable,
  input  logic               gear_override,

  // open-loop codes: the fine override, a step about the held value, a direct code, a load
  input  logic               fine_override_enable,
  input  logic [23:0]        fine_override,
  input  logic signed [7:0]  offset,
  input  logic               direct,
  input  logic [3:0]         direct_band,
  input  logic [7:0]         direct_code,
  input  logic               load,
  input  logic [3:0]         load_band,
  input  logic [23:0]        load_fine,

  // residual at the fine code's MSB switch, Q5.8 LSB (up to 32 either way), for every band or
  // the band in use alone, and band moves
  input  logic signed [13:0] residual,
  input  logic               residual_apply,
  input  logic               residual_single,
  input  logic               residual_checked,
  input  logic               residual_wall,
  input  logic               drift_enable,
  input  logic               band_override_enable,
  input  logic [3:0]         band_override,

  // gains
  input  logic [19:0]        proportional_acquisition,
  input  logic [23:0]        integral_acquisition,
  input  logic [19:0]        proportional_tracking,
  input  logic [23:0]        integral_tracking,
  input  logic [27:0]        proportional_acquisition_offset,
  input  logic [31:0]        integral_acquisition_offset,
  input  logic [27:0]        proportional_tracking_offset,
  input  logic [31:0]        integral_tracking_offset,

  // phase error: the code, and the error in sixteenths of a code
  input  logic [6:0]         code_effective,
  input  logic signed [12:0] error,
  input  logic               saturated,

  output logic               closed,
  output logic               gear,
  output logic [3:0]         band,
  output logic signed [13:0] residual_used,
  output logic               residual_measured,
  output logic               near_switch,
  output logic signed [16:0] fine_code,
  output logic               high_side,
  output logic [23:0]        fine_average,
  output logic [7:0]         fine,
  output logic [9:0]         dco_u,
  output logic [6:0]         dco_s
);
  localparam logic        ACQUISITION   = 1'b0;
  localparam logic        TRACKING      = 1'b1;
  localparam int          SETTLED       = 32;
  localparam logic [12:0] GEAR_WINDOW   = 13'd32;
  localparam logic [12:0] SETTLE_WINDOW = 13'd64;

  // gear and loop state
  logic        closed_next;
  logic        gear_wanted, gear_next;
  logic [5:0]  settle_count;
  logic [12:0] magnitude;

  assign magnitude   = error < 0 ? 13'(-error) : 13'(error);
  assign closed_next = close_request && !fine_override_enable && !direct && (closed || gains_current);

  // bumpless: the integrator is left alone and the gear moves only at small error
  always_comb
    if (gear_override_enable)                           gear_wanted = gear_override;
    else if (gear_sequenced)                            gear_wanted = gear_request;
    else if (gear_auto && settle_count == SETTLED[5:0]) gear_wanted = TRACKING;
    else                                                gear_wanted = gear;

  assign gear_next = !closed ? (gear_override_enable ? gear_override
                                : gear_sequenced ? gear_request : ACQUISITION)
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
      else if (coast)                                         settle_count <= settle_count;
      else if (settle_count != SETTLED[5:0])                  settle_count <= settle_count + 1'b1;
    end

  // the code averaged over about sixteen periods, kept in 1/4096 of a code so the shift does
  // not bias it, and used in sixteenths; while the TDC is away the loop coasts on it, so a ramp
  // that the loop tracks with a standing error keeps its proportional share and the integrator
  // keeps its slope
  logic [18:0]        code_average;
  logic [10:0]        code_used, average_rounded;
  logic signed [19:0] average_step;

  assign average_step    = (signed'({1'b0, code_effective, 12'b0}) - signed'({1'b0, code_average})) >>> 4;
  assign average_rounded = 11'((20'(code_average) + 20'd128) >> 8);
  assign code_used       = coast ? average_rounded : {code_effective, 4'b0};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                    code_average <= '0;
    else if (!closed)              code_average <= {code_effective, 12'b0};
    else if (!coast && !saturated) code_average <= 19'(signed'({1'b0, code_average}) + average_step);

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
      integral            <= integrate ? integral_tracking : '0;
      integral_offset     <= integrate ? integral_tracking_offset : '0;
    end else begin
      proportional        <= proportional_acquisition;
      proportional_offset <= proportional_acquisition_offset;
      integral            <= integrate ? integral_acquisition : '0;
      integral_offset     <= integrate ? integral_acquisition_offset : '0;
    end

  // integrator in Q8.24 of the linear fine value (sub-DAC LSBs above the band's cells, the MSB
  // cell counted at its measured size); the register keeps the sum unclamped, and the clamp
  // acts as it is read, away from the error path
  logic signed [34:0] integrator_sum, integrator_next;
  logic        [31:0] integrator, base;
  logic        [30:0] proportional_product;
  logic        [34:0] integral_product;
  logic signed [30:0] fine_sum;
  logic        [3:0]  band_register;

  assign integrator = integrator_sum < 0 ? '0
                    : integrator_sum > 35'sh0_FFFF_FFFF ? '1 : integrator_sum[31:0];
  assign base       = !closed && fine_override_enable ? {fine_override, 8'b0} : integrator;

  assign proportional_product = code_used * proportional;
  assign integral_product     = code_used * integral;
  assign fine_sum = $signed({7'b0, base[31:8]}) + $signed({4'b0, proportional_product[30:4]})
                  - $signed({3'b0, proportional_offset})
                  + (31'(offset) <<< 16);

  // each band's MSB cell has its own residual: the start band's is measured at start-up and
  // stands for the others until the loop nears the switch in a band of its own and measures it
  // there. A band's residual is both its levels above the switch and its handover, so a move
  // changes the code by exactly 128 whichever value is held.
  logic signed [13:0] residual_table [10];
  logic        [9:0]  residual_known;
  logic signed [13:0] residual_below;

  assign residual_used     = residual_table[band_register];
  assign residual_below    = residual_table[band_register == 4'd0 ? 4'd0 : band_register - 1'b1];
  assign residual_measured = residual_known[band_register];

  // the value as a whole code and fraction (the residual taken off above the switch), and
  // whether it lies within 1.75 LSB of the switch on the side in use, where the MSB cell's
  // residual comes into use; until it is measured the switch is a wall: the side in use stays
  // and its last code holds as a rail, since a level of the wrong size there makes the dither
  // hunt across the switch
  logic wall;

  assign fine_code   = signed'({1'b0, integrator[31:16]}) - (high_side ? 17'(residual_used) : 17'sd0);
  assign near_switch = high_side ? fine_code < 17'sd33216 : fine_code >= 17'sd32320;
  assign wall        = residual_wall && !residual_measured;

  // first-order delta-sigma on the DAC's own levels: code c gives c below the MSB switch and
  // c + residual above it, and the error of each level is carried to the next period. Where both
  // sides can serve the value (a negative residual) the side in use is kept, so dither about the
  // switch does not toggle the MSB cell; a rail clears the carried error.
  logic        [13:0] carry;
  logic signed [23:0] wanted, above;
  logic               low_fits, high_fits, high_next, rail;
  logic        [7:0]  code;
  logic signed [23:0] level;

  assign wanted    = 24'(fine_sum >>> 8) + $signed({10'b0, carry});
  assign above     = wanted - 24'(residual_used);
  assign low_fits  = wanted < 24'sd32768;
  assign high_fits = above >= 24'sd32768;
  assign high_next = wall || (low_fits && high_fits) ? high_side : high_fits;

  logic [7:0] code_above, code_below;

  assign code_above = above >= 24'sd65536 ? 8'd255 : !high_fits ? 8'd128 : above[15:8];
  assign code_below = wanted < 0 ? 8'd0 : !low_fits ? 8'd127 : {1'b0, wanted[14:8]};
  assign code       = high_next ? code_above : code_below;
  assign rail       = high_next ? above >= 24'sd65536 || (wall && !high_fits) : wanted < 0 || (wall && !low_fits);

  assign level = high_next ? $signed({8'b0, code, 8'b0}) + 24'(residual_used)
                           : $signed({8'b0, code, 8'b0});

  // band moves: past 223 the band goes up and the fine value down by a cell, under 32 the
  // reverse; the DAC code moves by exactly 128, since the cell changes role and not current
  localparam logic [31:0] MOVE_UP   = 32'hDF00_0000;
  localparam logic [31:0] MOVE_DOWN = 32'h2000_0000;

  logic               move_up, move_down;
  logic signed [34:0] handover_up, handover_down;

  assign move_up   = drift_enable && closed && gear == TRACKING && !band_override_enable
                  && band_register < 4'd9 && integrator > MOVE_UP;
  assign move_down = drift_enable && closed && gear == TRACKING && !band_override_enable
                  && band_register > 4'd0 && integrator < MOVE_DOWN;
  assign handover_up   = 35'sd2147483648 + (35'(residual_used) <<< 16);
  assign handover_down = 35'sd2147483648 + (35'(residual_below) <<< 16);

  logic [30:0] integral_term;

  assign integral_term = integral_product[34:4];

  always_comb begin
    integrator_next = $signed({3'b0, base}) + $signed({4'b0, integral_term})
                    - $signed({3'b0, integral_offset});
    if (move_up)        integrator_next = integrator_next - handover_up;
    else if (move_down) integrator_next = integrator_next + handover_down;
  end

  // products in sixteenths of a code, cut back to the gains' own scale
  logic unused;

  assign unused = |{proportional_product[3:0], integral_product[3:0]};
  assign band         = band_override_enable ? (band_override > 4'd9 ? 4'd9 : band_override) : band_register;
  assign fine_average = integrator[31:8];

  localparam logic [9:0] RESET_UNITS = 10'((11'b1 << (RESET_BAND + RESET_FINE[23])) - 1'b1);

  logic [3:0] band_out;
  logic [7:0] code_out;

  assign band_out = direct ? direct_band : band;
  assign code_out = direct ? direct_code : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator_sum <= $signed({3'b0, RESET_FINE, 8'b0});
      band_register  <= RESET_BAND;
      residual_known <= '0;
      for (int i = 0; i < 10; i++) residual_table[i] <= '0;
      high_side      <= RESET_FINE[23];
      carry          <= '0;
      fine           <= RESET_FINE[23:16];
      dco_u          <= RESET_UNITS;
      dco_s          <= RESET_FINE[22:16];
    end else begin
      if (load) begin
        integrator_sum <= $signed({3'b0, load_fine, 8'b0});
        band_register  <= load_band;
        high_side      <= load_fine[23];
        carry          <= '0;
      end else if (residual_apply) begin
        // a new residual moves the levels above the switch, so the value held there moves
        // with it and the current stays
        for (int i = 0; i < 10; i++)
          if (!residual_single || 4'(i) == band_register) residual_table[i] <= residual;
        if (high_side)
          integrator_sum <= $signed({3'b0, integrator}) + ((35'(residual) - 35'(residual_used)) <<< 16);
      end else if (!direct) begin
        integrator_sum <= integrator_next;
        if (move_up)   band_register <= band_register + 1'b1;
        if (move_down) band_register <= band_register - 1'b1;
        // a move hands the MSB cell over: the new band starts below its switch going up and
        // above it going down
        high_side <= move_up ? 1'b0 : move_down ? 1'b1 : high_next;
        carry     <= rail ? '0 : 14'(wanted - level);
      end
      if (residual_apply && !residual_single) residual_known <= '0;
      if (residual_checked) residual_known[band_register] <= 1'b1;
      fine  <= code_out;
      dco_u <= ((10'b1 << band_out) - 10'b1) | (code_out[7] ? 10'b1 << band_out : 10'b0);
      dco_s <= code_out[6:0];
    end
endmodule
