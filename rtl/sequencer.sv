module sequencer #(
  parameter logic [15:0] GAIN_START   = 16'd4915,
  parameter logic [7:0]  TARGET_START = 8'd42,
  parameter logic [4:0]  LAP_START    = 5'd14
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               restart,
  input  logic               step_track,

  // loop state
  input  logic               closed,
  input  logic               gear,
  input  logic               gains_current,
  input  logic               lock,
  input  logic signed [12:0] error,
  input  logic               saturated,
  input  logic [12:0]        lock_window,
  input  logic               residual_measured,
  input  logic               near_switch,

  // band search
  output logic               search_start,
  output logic               search_cancel,
  input  logic               search_done,
  input  logic               search_fail,
  input  logic               search_no_div,
  input  logic [3:0]         search_band,
  input  logic [23:0]        search_fine,

  // tdc step
  output logic               step_start_long,
  output logic               step_start_short,
  output logic               step_cancel,
  input  logic               step_busy,
  input  logic               step_holding,
  input  logic               step_done,
  input  logic               step_valid,
  input  logic [15:0]        step_value,
  input  logic [11:0]        step_target,
  input  logic [4:0]         step_lap,

  // gain and residual
  output logic               gain_start_estimate,
  output logic               gain_start_measure,
  output logic               gain_start_residual,
  output logic               gain_start_retrack,
  output logic               gain_start_rescale,
  output logic               gain_cancel,
  input  logic               gain_done,
  input  logic               gain_fail,
  input  logic               gain_hold,
  input  logic               gain_recentre,
  input  logic               gain_direct,
  input  logic [15:0]        gain_value,
  input  logic signed [13:0] gain_residual,
  input  logic               gain_residual_valid,

  // to the loop
  output logic               active,
  output logic               close_request,
  output logic               integrate,
  output logic               gear_request,
  output logic               load,
  output logic [3:0]         load_band,
  output logic [23:0]        load_fine,
  output logic               residual_apply,
  output logic               residual_single,
  output logic               residual_checked,
  output logic               residual_wall,
  output logic signed [13:0] residual,
  output logic               drift_enable,
  output logic               lock_enable,
  output logic               lock_hold,
  output logic               coast,

  // values in use and status
  output logic [15:0]        gain,
  output logic [11:0]        target,
  output logic [4:0]         lap,
  output logic [15:0]        step,
  output logic [15:0]        step_next,
  output logic               cal_fail,
  output logic [3:0]         state_code,
  output logic [3:0]         fail_cause
);
  localparam int BIAS_PERIODS     = 200;
  localparam int SETTLED_PERIODS  = 32;
  localparam int SETTLE_LIMIT     = 1000;
  localparam int LOCK_LIMIT       = 2000;
  localparam int RECOVER_LIMIT    = 2000;
  localparam int TRACK_INTERVAL   = 1024;
  localparam int HOLD_TAIL        = 3;

  typedef enum logic [3:0] {
    MANUAL = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, ESTIMATE = 4'd3, ACQUIRE = 4'd4, GAIN = 4'd5,
    SETTLE = 4'd6, RESIDUAL = 4'd7, TRACK = 4'd8, LOCKED = 4'd9, RECOVER = 4'd10, RESCALE = 4'd11,
    RETRACK = 4'd12, FAILED = 4'd15
  } state_t;

  localparam logic [3:0] CAUSE_STEP    = 4'd1;
  localparam logic [3:0] CAUSE_NO_DIV  = 4'd2;
  localparam logic [3:0] CAUSE_RANGE   = 4'd3;
  localparam logic [3:0] CAUSE_GAIN    = 4'd4;
  localparam logic [3:0] CAUSE_SETTLE  = 4'd5;
  localparam logic [3:0] CAUSE_LOCK    = 4'd6;

  state_t      state;
  logic [11:0] timer;
  logic [5:0]  settled_count;
  logic        settled;
  logic        search_finished, step_finished, biased;
  logic [12:0] magnitude;
  logic [2:0]  hold_tail;

  // a result near the target, the loop closed: SETTLED_PERIODS of them in a row settle it
  assign magnitude = error < 0 ? 13'(-error) : 13'(error);
  assign settled   = settled_count == SETTLED_PERIODS[5:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state               <= MANUAL;
      timer               <= '0;
      settled_count       <= '0;
      search_finished     <= 1'b0;
      step_finished       <= 1'b0;
      biased              <= 1'b0;
      hold_tail           <= '0;
      search_start        <= 1'b0;
      step_start_long     <= 1'b0;
      step_start_short    <= 1'b0;
      gain_start_estimate <= 1'b0;
      gain_start_measure  <= 1'b0;
      gain_start_residual <= 1'b0;
      gain_start_retrack  <= 1'b0;
      gain_start_rescale  <= 1'b0;
      load                <= 1'b0;
      load_band           <= '0;
      load_fine           <= '0;
      residual_apply      <= 1'b0;
      residual_single     <= 1'b0;
      residual_checked    <= 1'b0;
      residual            <= '0;
      gain                <= GAIN_START;
      target              <= {TARGET_START, 4'b0};
      lap                 <= LAP_START;
      step                <= '0;
      step_next           <= '0;
      fail_cause          <= '0;
    end else begin
      search_start        <= 1'b0;
      step_start_long     <= 1'b0;
      step_start_short    <= 1'b0;
      gain_start_estimate <= 1'b0;
      gain_start_measure  <= 1'b0;
      gain_start_residual <= 1'b0;
      gain_start_retrack  <= 1'b0;
      gain_start_rescale  <= 1'b0;
      load                <= 1'b0;
      residual_apply      <= 1'b0;
      residual_single     <= 1'b0;
      residual_checked    <= 1'b0;
      timer               <= timer + 1'b1;

      if (!closed || saturated || magnitude > lock_window) settled_count <= '0;
      else if (!settled)                                   settled_count <= settled_count + 1'b1;

      hold_tail <= step_holding ? 3'(HOLD_TAIL) : hold_tail != 0 ? hold_tail - 1'b1 : 3'd0;

      if (!enable)
        state <= MANUAL;
      else if (state == MANUAL || restart) begin
        // from reset the bias settles first, and a rerun starts at the search once it has.
        // The residual of every band goes back to zero until it is measured again.
        if (biased) state <= SEARCH;
        else        state <= BIAS;
        timer           <= '0;
        fail_cause      <= '0;
        search_finished <= 1'b0;
        step_finished   <= 1'b0;
        residual        <= '0;
        residual_apply  <= 1'b1;
        if (biased) begin
          search_start    <= 1'b1;
          step_start_long <= 1'b1;
        end
      end else
        case (state)
          BIAS:
            if (timer == 12'(BIAS_PERIODS - 1)) begin
              state           <= SEARCH;
              biased          <= 1'b1;
              search_start    <= 1'b1;
              step_start_long <= 1'b1;
            end

          // the step is measured while the band search counts; the step comes first
          SEARCH: begin
            if (step_done) begin
              step_finished <= 1'b1;
              if (!step_valid) begin
                state      <= FAILED;
                fail_cause <= CAUSE_STEP;
              end else begin
                step   <= step_value;
                target <= step_target;
                lap    <= step_lap;
              end
            end
            if (search_done) begin
              search_finished <= 1'b1;
              if (search_fail) begin
                state      <= FAILED;
                fail_cause <= search_no_div ? CAUSE_NO_DIV : CAUSE_RANGE;
              end else begin
                load      <= 1'b1;
                load_band <= search_band;
                load_fine <= search_fine;
              end
            end
            if ((search_finished || search_done) && (step_finished || step_done)
                && !(search_done && search_fail) && !(step_done && !step_valid)) begin
              state               <= ESTIMATE;
              gain_start_estimate <= 1'b1;
            end
          end

          ESTIMATE:
            if (gain_done) begin
              if (gain_fail) begin
                state      <= FAILED;
                fail_cause <= CAUSE_GAIN;
              end else begin
                state <= ACQUIRE;
                timer <= '0;
                gain  <= gain_value;
              end
            end

          ACQUIRE:
            if (settled && closed) begin
              state              <= GAIN;
              gain_start_measure <= 1'b1;
            end else if (timer == 12'(SETTLE_LIMIT)) begin
              state      <= FAILED;
              fail_cause <= CAUSE_SETTLE;
            end

          GAIN:
            if (gain_done) begin
              if (gain_fail) begin
                state      <= FAILED;
                fail_cause <= CAUSE_GAIN;
              end else begin
                state <= SETTLE;
                timer <= '0;
                gain  <= gain_value;
              end
            end

          SETTLE:
            if (settled && closed && gains_current) begin
              state               <= RESIDUAL;
              gain_start_residual <= 1'b1;
            end else if (timer == 12'(SETTLE_LIMIT)) begin
              state      <= FAILED;
              fail_cause <= CAUSE_SETTLE;
            end

          // the start band's residual stands for every band's until each is measured itself
          RESIDUAL:
            if (gain_done) begin
              state            <= TRACK;
              timer            <= '0;
              residual_checked <= 1'b1;
              if (gain_residual_valid) begin
                residual       <= gain_residual;
                residual_apply <= 1'b1;
              end
            end

          TRACK:
            if (lock) begin
              state <= LOCKED;
              timer <= '0;
            end else if (timer == 12'(LOCK_LIMIT)) begin
              state      <= FAILED;
              fail_cause <= CAUSE_LOCK;
            end

          // in lock: band moves, the step re-measured in short held windows [S2], and the
          // residual of a band's MSB cell measured as the loop nears its switch for the first
          // time [S1]
          LOCKED:
            if (!lock) begin
              state <= RECOVER;
              timer <= '0;
            end else if (!residual_measured && !residual_checked && near_switch && closed && gains_current
                         && !step_busy && !step_done) begin
              state              <= RETRACK;
              gain_start_retrack <= 1'b1;
            end else begin
              if (timer == 12'(TRACK_INTERVAL - 1)) timer <= '0;
              if (step_track && timer == 12'(TRACK_INTERVAL - 1) && !step_busy && gains_current
                  && closed)
                step_start_short <= 1'b1;
              if (step_done && step_valid && step_track) begin
                state              <= RESCALE;
                step_next          <= step_value;
                gain_start_rescale <= 1'b1;
              end
            end

          // the target, lap limit and G follow the new step together
          RESCALE:
            if (gain_done) begin
              state <= LOCKED;
              timer <= '0;
              if (!gain_fail) begin
                gain   <= gain_value;
                step   <= step_next;
                target <= step_target;
                lap    <= step_lap;
              end
            end

          // the measurement ends, its residual or none, and the band counts as measured
          RETRACK:
            if (!lock) begin
              state <= RECOVER;
              timer <= '0;
            end else if (gain_done) begin
              state            <= LOCKED;
              timer            <= '0;
              residual_single  <= 1'b1;
              residual_checked <= 1'b1;
              if (gain_residual_valid) begin
                residual       <= gain_residual;
                residual_apply <= 1'b1;
              end
            end

          RECOVER:
            if (settled && closed) begin
              state <= TRACK;
              timer <= '0;
            end else if (timer == 12'(RECOVER_LIMIT)) begin
              state           <= SEARCH;
              search_start    <= 1'b1;
              step_start_long <= 1'b1;
              search_finished <= 1'b0;
              step_finished   <= 1'b0;
            end

          default: ;
        endcase
    end

  // sub-blocks stop when the sequence stops, fails or starts again
  assign search_cancel = !enable || restart || state == FAILED;
  assign step_cancel   = !enable || restart || state == FAILED;
  assign gain_cancel   = !enable || restart || state == FAILED || (state == RETRACK && !lock);
  assign cal_fail      = state == FAILED;

  assign active        = state != MANUAL;
  assign state_code    = state;

  // while G and the residual are measured the loop opens for their patterns, and between them
  // closes on its proportional term alone
  always_comb begin
    close_request = 1'b0;
    gear_request  = 1'b0;
    integrate     = !((state == GAIN || state == RESIDUAL) && gain_recentre);
    case (state)
      ACQUIRE, SETTLE, RECOVER: close_request = 1'b1;
      GAIN:                     close_request = !gain_hold;
      RESIDUAL:                 close_request = !gain_direct;
      TRACK:                    begin close_request = 1'b1; gear_request = 1'b1; end
      LOCKED, RESCALE:          begin close_request = 1'b1; gear_request = 1'b1; end
      RETRACK:                  begin close_request = !gain_direct; gear_request = 1'b1; end
      default: ;
    endcase
  end

  assign residual_wall = state == LOCKED || state == RESCALE || state == RETRACK;
  assign drift_enable = state == LOCKED || state == RESCALE || state == TRACK;
  assign lock_enable  = (state == TRACK && gear) || state == LOCKED || state == RESCALE || state == RETRACK;
  assign lock_hold    = step_holding || hold_tail != 0;
  assign coast        = (state == LOCKED || state == RESCALE) && lock_hold;

endmodule
