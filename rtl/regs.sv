module regs #(
  parameter logic [3:0]  BAND_START   = 4'd4,
  parameter logic [23:0] FINE_START   = 24'h80_0000,
  parameter logic [15:0] GAIN_START   = 16'd4915,
  parameter logic [7:0]  TARGET_START = 8'd42,
  parameter logic [4:0]  LAP_START    = 5'd14
) (
  input  logic        clk,
  input  logic        rst_n,

  // apb3 slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        loop_enable,
  output logic        gear_auto,
  output logic [1:0]  rate,
  output logic [1:0]  bandwidth,
  output logic        lol_clear,

  // overrides
  output logic        band_override_enable,
  output logic [3:0]  band_override,
  output logic        fine_override_enable,
  output logic [23:0] fine_override,
  output logic        gain_override_enable,
  output logic [15:0] gain_override,
  output logic        target_override_enable,
  output logic [7:0]  target_override,
  output logic        lap_override_enable,
  output logic [4:0]  lap_override,
  output logic        gear_override_enable,
  output logic        gear_override,

  // status and read-back
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic        closed,
  input  logic        gear,
  input  logic        gains_current,
  input  logic [3:0]  band,
  input  logic [23:0] integrator,
  input  logic [7:0]  fine,
  input  logic [15:0] gain,
  input  logic [15:0] step,
  input  logic [15:0] kdco,
  input  logic [7:0]  target,
  input  logic [4:0]  lap_limit,
  input  logic [7:0]  code
);
  localparam logic [7:0] CONTROL         = 8'h00;
  localparam logic [7:0] STATUS          = 8'h04;
  localparam logic [7:0] BAND_OVERRIDE   = 8'h08;
  localparam logic [7:0] FINE_OVERRIDE   = 8'h0C;
  localparam logic [7:0] GAIN_OVERRIDE   = 8'h10;
  localparam logic [7:0] TARGET_OVERRIDE = 8'h14;
  localparam logic [7:0] LAP_OVERRIDE    = 8'h18;
  localparam logic [7:0] GEAR_OVERRIDE   = 8'h1C;
  localparam logic [7:0] BAND            = 8'h20;
  localparam logic [7:0] FINE            = 8'h24;
  localparam logic [7:0] GAIN            = 8'h28;
  localparam logic [7:0] STEP            = 8'h2C;
  localparam logic [7:0] KDCO            = 8'h30;
  localparam logic [7:0] TDC             = 8'h34;

  logic        write;
  logic        writable, readable;
  logic [31:0] read_data;

  assign write  = psel && penable && pwrite && writable;
  assign pready = 1'b1;

  always_comb begin
    writable  = 1'b1;
    readable  = 1'b1;
    read_data = '0;
    case (paddr)
      CONTROL:         read_data = {22'b0, bandwidth, 2'b0, rate, 2'b0, gear_auto, loop_enable};
      STATUS:          read_data = {26'b0, !gains_current, gear, closed, cal_fail, lol, lock};
      BAND_OVERRIDE:   read_data = {band_override_enable, 27'b0, band_override};
      FINE_OVERRIDE:   read_data = {fine_override_enable, 7'b0, fine_override};
      GAIN_OVERRIDE:   read_data = {gain_override_enable, 15'b0, gain_override};
      TARGET_OVERRIDE: read_data = {target_override_enable, 23'b0, target_override};
      LAP_OVERRIDE:    read_data = {lap_override_enable, 26'b0, lap_override};
      GEAR_OVERRIDE:   read_data = {gear_override_enable, 30'b0, gear_override};
      BAND:            begin read_data = {28'b0, band};                        writable = 1'b0; end
      FINE:            begin read_data = {fine, integrator};                   writable = 1'b0; end
      GAIN:            begin read_data = {16'b0, gain};                        writable = 1'b0; end
      STEP:            begin read_data = {16'b0, step};                        writable = 1'b0; end
      KDCO:            begin read_data = {16'b0, kdco};                        writable = 1'b0; end
      TDC:             begin read_data = {8'b0, code, 3'b0, lap_limit, target}; writable = 1'b0; end
      default:         begin writable = 1'b0; readable = 1'b0; end
    endcase
  end

  assign prdata    = psel ? read_data : '0;
  assign pslverr   = psel && penable && (pwrite ? !writable : !readable);
  assign lol_clear = write && paddr == STATUS && pwdata[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loop_enable            <= 1'b0;
      gear_auto              <= 1'b1;
      rate                   <= 2'd2;
      bandwidth              <= 2'd1;
      band_override_enable   <= 1'b0;
      band_override          <= BAND_START;
      fine_override_enable   <= 1'b0;
      fine_override          <= FINE_START;
      gain_override_enable   <= 1'b0;
      gain_override          <= GAIN_START;
      target_override_enable <= 1'b0;
      target_override        <= TARGET_START;
      lap_override_enable    <= 1'b0;
      lap_override           <= LAP_START;
      gear_override_enable   <= 1'b0;
      gear_override          <= 1'b0;
    end else if (write) begin
      case (paddr)
        CONTROL: begin
          loop_enable <= pwdata[0];
          gear_auto   <= pwdata[1];
          if (pwdata[5:4] != 2'd3) rate <= pwdata[5:4];
          bandwidth   <= pwdata[9:8];
        end
        BAND_OVERRIDE:   {band_override_enable, band_override} <= {pwdata[31], pwdata[3:0]};
        FINE_OVERRIDE:   {fine_override_enable, fine_override} <= {pwdata[31], pwdata[23:0]};
        GAIN_OVERRIDE:   {gain_override_enable, gain_override} <= {pwdata[31], pwdata[15:0]};
        TARGET_OVERRIDE: {target_override_enable, target_override} <= {pwdata[31], pwdata[7:0]};
        LAP_OVERRIDE:    {lap_override_enable, lap_override} <= {pwdata[31], pwdata[4:0]};
        GEAR_OVERRIDE:   {gear_override_enable, gear_override} <= {pwdata[31], pwdata[0]};
        default: ;
      endcase
    end
endmodule
