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
  output logic        sequence_enable,
  output logic        step_track,
  output logic        restart,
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
  input  logic [3:0]  state,
  input  logic [3:0]  fail_cause,
  input  logic [3:0]  band,
  input  logic [23:0] integrator,
  input  logic [7:0]  fine,
  input  logic [15:0] gain,
  input  logic [15:0] step,
  input  logic [15:0] kdco,
  input  logic [11:0] target,
  input  logic [4:0]  lap_limit,
  input  logic [7:0]  code,
  input  logic [12:0] lock_window,
  input  logic [12:0] loss_window,
  input  logic signed [13:0] residual,
  input  logic signed [15:0] frozen_offset,
  input  logic [12:0] count_slow,
  input  logic [12:0] count_fast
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
  localparam logic [7:0] WINDOWS         = 8'h38;
  localparam logic [7:0] RESIDUAL        = 8'h3C;
  localparam logic [7:0] COUNTS          = 8'h40;

  logic        write;
  logic        writable, readable;
  logic [31:0] read_data;
  logic [31:0] tdc_word;

  assign tdc_word = {4'b0, target[3:0], code, 3'b0, lap_limit, target[11:4]};

  assign write  = psel && penable && pwrite && writable;
  assign pready = 1'b1;

  always_comb begin
    writable  = 1'b1;
    readable  = 1'b1;
    read_data = '0;
    case (paddr)
      CONTROL:         read_data = {22'b0, bandwidth, 2'b0, rate, step_track, sequence_enable,
                                    gear_auto, loop_enable};
      STATUS:          read_data = {16'b0, fail_cause, state, 2'b0, !gains_current, gear, closed,
                                    cal_fail, lol, lock};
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
      TDC:             begin read_data = tdc_word;                               writable = 1'b0; end
      WINDOWS:         begin read_data = {3'b0, loss_window, 3'b0, lock_window};   writable = 1'b0; end
      RESIDUAL:        begin read_data = {frozen_offset, 16'(residual)};          writable = 1'b0; end
      COUNTS:          begin read_data = {3'b0, count_fast, 3'b0, count_slow};     writable = 1'b0; end
      default:         begin writable = 1'b0; readable = 1'b0; end
    endcase
  end

  // read data and error registered at the setup phase (paddr and pwrite hold into the access
  // phase), so the ports carry a flop's clock to output alone; zero outside the access phase.
  // a read-back of the loop's state is therefore the one at the setup phase's edge, one REF
  // period older than the access phase's edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      prdata  <= psel && !penable ? read_data : '0;
      pslverr <= psel && !penable && (pwrite ? !writable : !readable);
    end

  // both addresses are writable: the compare alone, not the decoder's writable, so the apb
  // inputs reach the lock detector and the sequencer through fewer gates
  assign lol_clear = psel && penable && pwrite && paddr == STATUS && pwdata[1];

  // a new rate reruns the sequence; setting SEQUENCE starts it from the sequencer's idle state
  assign restart   = psel && penable && pwrite && paddr == CONTROL && pwdata[2] && sequence_enable
                  && pwdata[5:4] != 2'd3 && pwdata[5:4] != rate;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loop_enable            <= 1'b0;
      gear_auto              <= 1'b1;
      sequence_enable        <= 1'b1;
      step_track             <= 1'b1;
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
          loop_enable     <= pwdata[0];
          gear_auto       <= pwdata[1];
          sequence_enable <= pwdata[2];
          step_track      <= pwdata[3];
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
