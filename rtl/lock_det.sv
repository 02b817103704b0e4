module lock_det (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               hold,
  input  logic signed [12:0] error,
  input  logic               saturated,
  input  logic [12:0]        lock_window,
  input  logic [12:0]        loss_window,
  input  logic               lol_clear,
  output logic               lock,
  output logic               lol
);
  localparam logic [5:0] LOCK_PERIODS      = 6'd63;
  localparam logic [3:0] LOSS_PERIODS      = 4'd15;
  localparam logic [1:0] SATURATED_PERIODS = 2'd3;

  logic [12:0] magnitude;
  logic        near, far, loss;
  logic [5:0]  near_count;
  logic [3:0]  far_count;
  logic [1:0]  saturated_count;

  // windows in sixteenths of a code, set from 40 ps and 250 ps by the step as the target is
  assign magnitude = error < 0 ? 13'(-error) : 13'(error);
  assign near      = !saturated && magnitude <= lock_window;
  assign far       = saturated || magnitude > loss_window;

  // counts hold the periods before this one, so the last period of a run completes it
  assign loss = lock && !hold && ((saturated && saturated_count == SATURATED_PERIODS)
                               || (far && far_count == LOSS_PERIODS));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock            <= 1'b0;
      lol             <= 1'b0;
      near_count      <= '0;
      far_count       <= '0;
      saturated_count <= '0;
    end else begin
      if (loss)           lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;

      if (!enable) begin
        lock            <= 1'b0;
        near_count      <= '0;
        far_count       <= '0;
        saturated_count <= '0;
      end else if (!hold) begin
        if (!near)                           near_count <= '0;
        else if (near_count != LOCK_PERIODS) near_count <= near_count + 1'b1;

        if (!far)                            far_count <= '0;
        else if (far_count != LOSS_PERIODS)  far_count <= far_count + 1'b1;

        if (!saturated)                                saturated_count <= '0;
        else if (saturated_count != SATURATED_PERIODS) saturated_count <= saturated_count + 1'b1;

        if (loss)                                    lock <= 1'b0;
        else if (near && near_count == LOCK_PERIODS) lock <= 1'b1;
      end
    end
endmodule
