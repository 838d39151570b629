`timescale 1ps/1fs

module tb_logic #(
    parameter int GAIN_THRESHOLD_LOW = 89,
    parameter int GAIN_THRESHOLD_MID = 103,
    parameter int GAIN_THRESHOLD_HIGH = 122
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        drift_lo,
    input  logic        drift_hi,
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        en,
    output logic        en_osc,
    output logic        en_cp,
    output logic        hold_div,
    output logic        hold_pfd,
    output logic        preset,
    output logic        preset_dn,
    output logic        preset_up,
    output logic [3:0]  band,
    output logic [1:0]  code,
    output logic [3:0]  s,
    output logic        lock
);

  gimbalclock_logic #(
      .GAIN_THRESHOLD_LOW(GAIN_THRESHOLD_LOW),
      .GAIN_THRESHOLD_MID(GAIN_THRESHOLD_MID),
      .GAIN_THRESHOLD_HIGH(GAIN_THRESHOLD_HIGH)
  ) logic_top (
      .refclk(refclk),
      .rst_n(rst_n),
      .fdiv(fdiv),
      .drift_lo(drift_lo),
      .drift_hi(drift_hi),
      .we(we),
      .addr(addr),
      .wdata(wdata),
      .rdata(rdata),
      .en(en),
      .en_osc(en_osc),
      .en_cp(en_cp),
      .hold_div(hold_div),
      .hold_pfd(hold_pfd),
      .preset(preset),
      .preset_dn(preset_dn),
      .preset_up(preset_up),
      .band0(band[0]),
      .band1(band[1]),
      .band2(band[2]),
      .band3(band[3]),
      .code0(code[0]),
      .code1(code[1]),
      .s0(s[0]),
      .s1(s[1]),
      .s2(s[2]),
      .s3(s[3]),
      .lock(lock)
  );

endmodule
