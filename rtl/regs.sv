`timescale 1ps/1ps

module regs #(
    parameter int WIDTH = 12,
    parameter logic [23:0] K_RESET = 24'd11184811,
    parameter logic [15:0] STEP_RESET = 16'd2889
) (
    input  logic             refclk,
    input  logic             rst_n,
    input  logic             we,
    input  logic [4:0]       addr,
    input  logic [15:0]      wdata,
    output logic [15:0]      rdata,

    output logic             spread,
    output logic [23:0]      k,
    output logic [15:0]      step,
    output logic             band_override,
    output logic [3:0]       band_value,
    output logic             code_override,
    output logic [1:0]       code_value,
    output logic             sleep,
    output logic             recalibrate,
    output logic             clear_loss,
    output logic [1:0]       clear_drift,

    input  logic             lock,
    input  logic             loss,
    input  logic             cal_done,
    input  logic             cal_fail,
    input  logic [1:0]       drift_now,
    input  logic [1:0]       drift_sticky,
    input  logic             asleep,
    input  logic [3:0]       band_cal,
    input  logic [1:0]       code_cal,
    input  logic [WIDTH-1:0] band_count,
    input  logic [WIDTH:0]   gain_count
);

  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] K_LOW = 5'h01;
  localparam logic [4:0] K_HIGH = 5'h02;
  localparam logic [4:0] STEP = 5'h03;
  localparam logic [4:0] BAND = 5'h04;
  localparam logic [4:0] CODE = 5'h05;
  localparam logic [4:0] STATUS = 5'h06;
  localparam logic [4:0] CALIBRATION = 5'h07;
  localparam logic [4:0] BAND_COUNT = 5'h08;
  localparam logic [4:0] GAIN_COUNT = 5'h09;

  logic loss_sticky;
  logic [15:0] status, k_low, k_high;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      spread        <= 1'b0;
      band_override <= 1'b0;
      code_override <= 1'b0;
      sleep         <= 1'b0;
      k             <= K_RESET;
      step          <= STEP_RESET;
      band_value    <= 4'd0;
      code_value    <= 2'd0;
      recalibrate   <= 1'b0;
      clear_loss    <= 1'b0;
      clear_drift   <= 2'b00;
    end else begin
      recalibrate <= 1'b0;
      clear_loss  <= 1'b0;
      clear_drift <= 2'b00;
      if (we) begin
        case (addr)
          CONTROL: begin
            {sleep, code_override, band_override, spread} <= wdata[3:0];
            recalibrate <= wdata[4];
          end
          K_LOW:  k[15:0] <= wdata;
          K_HIGH: k[23:16] <= wdata[7:0];
          STEP:   step <= wdata;
          BAND:   band_value <= wdata[3:0];
          CODE:   code_value <= wdata[1:0];
          STATUS: begin
            clear_loss  <= wdata[1];
            clear_drift <= wdata[5:4];
          end
          default: ;
        endcase
      end
    end
  end

  // loss is a one-cycle event from the lock detector, held here until written back
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) loss_sticky <= 1'b0;
    else loss_sticky <= (loss_sticky && !clear_loss) || loss;
  end

  // the live loss event is read too, because it lands one cycle after lock falls
  assign status = {7'd0, asleep, drift_now[1], drift_now[0], drift_sticky[1], drift_sticky[0],
                   cal_fail, cal_done, loss_sticky || loss, lock};

  assign k_low = k[15:0];
  assign k_high = {8'd0, k[23:16]};

  always_comb begin
    case (addr)
      CONTROL:     rdata = {12'd0, sleep, code_override, band_override, spread};
      K_LOW:       rdata = k_low;
      K_HIGH:      rdata = k_high;
      STEP:        rdata = step;
      BAND:        rdata = {12'd0, band_value};
      CODE:        rdata = {14'd0, code_value};
      STATUS:      rdata = status;
      CALIBRATION: rdata = {10'd0, code_cal, band_cal};
      BAND_COUNT:  rdata = 16'(band_count);
      GAIN_COUNT:  rdata = 16'(gain_count);
      default:     rdata = 16'd0;
    endcase
  end

endmodule
