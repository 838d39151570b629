`timescale 1ps/1ps

module gimbalclock_logic #(
    parameter int GAIN_THRESHOLD_LOW = 73,
    parameter int GAIN_THRESHOLD_MID = 85,
    parameter int GAIN_THRESHOLD_HIGH = 101,
    parameter int BAND_TARGET = 258,
    parameter int BAND_TOLERANCE = 13,
    parameter int LOCK_CYCLES = 480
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
    output logic        band0,
    output logic        band1,
    output logic        band2,
    output logic        band3,
    output logic        code0,
    output logic        code1,
    output logic        s0,
    output logic        s1,
    output logic        s2,
    output logic        s3,
    output logic        lock
);

  localparam int WIDTH = 12;
  localparam logic [23:0] K_RESET = 24'd11184811;
  localparam logic [15:0] STEP_RESET = 16'd2889;

  logic rst_ref_n, mod_rst_n;
  logic [WIDTH-1:0] fdiv_count;
  logic ring_on, div_run_cal, loop_run, cal_done, cal_fail;
  logic [3:0] band_cal;
  logic [1:0] code_cal;
  logic [WIDTH-1:0] band_count;
  logic [WIDTH:0] gain_count;
  logic track, asleep, loss;
  logic [1:0] drift_now, drift_sticky, clear_drift;
  logic spread_reg, spread, band_override, code_override, sleep, recalibrate, clear_loss;
  logic [23:0] k_reg, k_top, k;
  logic [15:0] step_reg, step;
  logic [3:0] band_value, band;
  logic [1:0] code_value, code;
  logic [3:0] s;

  // resets
  reset_sync reference_reset (
      .clk(refclk),
      .rst_n(rst_n),
      .rst_sync_n(rst_ref_n)
  );

  // the modulator is held at S = 4 until the loop closes, and keeps its state through standby
  reset_sync modulator_reset (
      .clk(fdiv),
      .rst_n(rst_n && loop_run),
      .rst_sync_n(mod_rst_n)
  );

  // fdiv cycles seen from refclk
  fdiv_count #(.WIDTH(WIDTH)) counter (
      .fdiv(fdiv),
      .refclk(refclk),
      .rst_n(rst_n),
      .count(fdiv_count)
  );

  seq #(
      .WIDTH(WIDTH),
      .BAND_TARGET(BAND_TARGET),
      .BAND_TOLERANCE(BAND_TOLERANCE),
      .GAIN_THRESHOLD_LOW(GAIN_THRESHOLD_LOW),
      .GAIN_THRESHOLD_MID(GAIN_THRESHOLD_MID),
      .GAIN_THRESHOLD_HIGH(GAIN_THRESHOLD_HIGH)
  ) sequencer (
      .refclk(refclk),
      .rst_n(rst_ref_n),
      .recalibrate(recalibrate),
      .fdiv_count(fdiv_count),
      .bias_on(en),
      .ring_on(ring_on),
      .div_run(div_run_cal),
      .preset(preset),
      .preset_dn(preset_dn),
      .preset_up(preset_up),
      .loop_run(loop_run),
      .band(band_cal),
      .code(code_cal),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .band_count(band_count),
      .gain_count(gain_count)
  );

  standby power (
      .refclk(refclk),
      .rst_n(rst_ref_n),
      .ring_on(ring_on),
      .div_run_cal(div_run_cal),
      .loop_run(loop_run),
      .sleep(sleep),
      .en_osc(en_osc),
      .hold_div(hold_div),
      .hold_pfd(hold_pfd),
      .en_cp(en_cp),
      .track(track),
      .asleep(asleep)
  );

  lockdet #(
      .WIDTH(WIDTH),
      .LOCK_CYCLES(LOCK_CYCLES)
  ) detector (
      .refclk(refclk),
      .rst_n(rst_ref_n),
      .closed(loop_run),
      .track(track),
      .fdiv_count(fdiv_count),
      .lock(lock),
      .loss(loss)
  );

  drift monitor (
      .refclk(refclk),
      .rst_n(rst_ref_n),
      .drift_lo(drift_lo),
      .drift_hi(drift_hi),
      .clear(clear_drift),
      .now(drift_now),
      .sticky(drift_sticky)
  );

  regs #(
      .WIDTH(WIDTH),
      .K_RESET(K_RESET),
      .STEP_RESET(STEP_RESET)
  ) registers (
      .refclk(refclk),
      .rst_n(rst_ref_n),
      .we(we),
      .addr(addr),
      .wdata(wdata),
      .rdata(rdata),
      .spread(spread_reg),
      .k(k_reg),
      .step(step_reg),
      .band_override(band_override),
      .band_value(band_value),
      .code_override(code_override),
      .code_value(code_value),
      .sleep(sleep),
      .recalibrate(recalibrate),
      .clear_loss(clear_loss),
      .clear_drift(clear_drift),
      .lock(lock),
      .loss(loss),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .drift_now(drift_now),
      .drift_sticky(drift_sticky),
      .asleep(asleep),
      .band_cal(band_cal),
      .code_cal(code_cal),
      .band_count(band_count),
      .gain_count(gain_count)
  );

  // spreading settings into the fdiv domain
  spread_sync #(
      .K_RESET(K_RESET),
      .STEP_RESET(STEP_RESET)
  ) settings (
      .refclk(refclk),
      .rst_n(rst_ref_n),
      .spread_in(spread_reg),
      .k_in(k_reg),
      .step_in(step_reg),
      .fdiv(fdiv),
      .fdiv_rst_n(rst_n),
      .spread(spread),
      .k_top(k_top),
      .step(step)
  );

  triangle spreader (
      .fdiv(fdiv),
      .rst_n(mod_rst_n),
      .spread(spread),
      .k_top(k_top),
      .step(step),
      .k(k)
  );

  mash111 modulator (
      .fdiv(fdiv),
      .rst_n(mod_rst_n),
      .k(k),
      .s(s)
  );

  assign band = band_override ? band_value : band_cal;
  assign code = code_override ? code_value : code_cal;
  assign {band3, band2, band1, band0} = band;
  assign {code1, code0} = code;
  assign {s3, s2, s1, s0} = s;

endmodule
