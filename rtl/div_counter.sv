module div_counter #(
  parameter int BITS = 10
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            rst_sync_n,
  input  logic            div,
  output logic [BITS-1:0] count
);
  // div domain: reset released on a div edge, so a divider that never runs keeps it in reset
  logic            div_rst_n;
  logic [BITS-1:0] binary, gray;
  logic [BITS-1:0] binary_next;

  reset_sync div_reset (.clk(div), .rst_n, .rst_sync_n(div_rst_n));

  // gray code of the edge count: each div edge changes exactly one bit of gray
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // two-flop synchroniser into REF, then back to binary; a bit caught in transition resolves to
  // its old or new value, and either is a count that div passed through
  logic [BITS-1:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      for (int index = 0; index < BITS; index++) count[index] <= ^(gray_sync >> index);
    end
endmodule
