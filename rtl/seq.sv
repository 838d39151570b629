`timescale 1ps/1ps

module seq #(
    parameter int WIDTH = 12,
    parameter int BIAS_CYCLES = 64,
    parameter int RING_CYCLES = 8,
    parameter int BAND_SETTLE_CYCLES = 16,
    parameter int SEARCH_PERIODS = 256,
    parameter int PRESET_SETTLE_CYCLES = 256,
    parameter int GAIN_PERIODS = 1024,
    parameter int BAND_TARGET = 258,
    parameter int BAND_TOLERANCE = 13,
    parameter int GAIN_THRESHOLD_LOW = 73,
    parameter int GAIN_THRESHOLD_MID = 85,
    parameter int GAIN_THRESHOLD_HIGH = 101
) (
    input  logic             refclk,
    input  logic             rst_n,
    input  logic             recalibrate,
    input  logic [WIDTH-1:0] fdiv_count,
    output logic             bias_on,
    output logic             ring_on,
    output logic             div_run,
    output logic             preset,
    output logic             preset_dn,
    output logic             preset_up,
    output logic             loop_run,
    output logic [3:0]       band,
    output logic [1:0]       code,
    output logic             cal_done,
    output logic             cal_fail,
    output logic [WIDTH-1:0] band_count,
    output logic [WIDTH:0]   gain_count
);

  typedef enum logic [3:0] {
    BIAS,
    RING,
    SEARCH,
    PICK_LOWER,
    PICK_UPPER,
    GAIN_LOW,
    GAIN_HIGH,
    CLOSE,
    RUN,
    FAIL
  } state_t;

  localparam int TIMER_BITS = 12;

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [WIDTH-1:0] window_start, window_count;
  logic counting;
  logic [2:0] bit_index;
  logic [3:0] band_kept, band_lower;
  logic [WIDTH-1:0] count_lower, count_low;
  logic [WIDTH:0] error_lower, error_upper;
  logic [WIDTH:0] delta;

  assign window_count = fdiv_count - window_start;

  function automatic logic [WIDTH:0] distance(input logic [WIDTH-1:0] count);
    return (count >= WIDTH'(BAND_TARGET)) ? {1'b0, count - WIDTH'(BAND_TARGET)}
                                          : {1'b0, WIDTH'(BAND_TARGET) - count};
  endfunction

  function automatic logic [1:0] pump_code(input logic [WIDTH:0] gain);
    if (gain < (WIDTH + 1)'(GAIN_THRESHOLD_LOW)) return 2'd3;
    if (gain < (WIDTH + 1)'(GAIN_THRESHOLD_MID)) return 2'd2;
    if (gain < (WIDTH + 1)'(GAIN_THRESHOLD_HIGH)) return 2'd1;
    return 2'd0;
  endfunction

  assign error_lower = distance(count_lower);
  assign error_upper = distance(window_count);
  assign delta = {1'b0, count_low} - {1'b0, window_count};

  // each measurement settles, then counts over a window that ends with done
  logic measuring, done;
  logic [TIMER_BITS-1:0] settle_cycles, window_cycles;

  always_comb begin
    settle_cycles = TIMER_BITS'(BAND_SETTLE_CYCLES);
    window_cycles = TIMER_BITS'(SEARCH_PERIODS);
    if (state == GAIN_LOW || state == GAIN_HIGH) begin
      settle_cycles = TIMER_BITS'(PRESET_SETTLE_CYCLES);
      window_cycles = TIMER_BITS'(GAIN_PERIODS);
    end
  end

  assign measuring = (state == SEARCH) || (state == PICK_LOWER) || (state == PICK_UPPER)
                     || (state == GAIN_LOW) || (state == GAIN_HIGH);
  assign done = counting && (timer == window_cycles - 1'b1);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      counting     <= 1'b0;
      window_start <= '0;
      bit_index    <= 3'd3;
      band_kept    <= 4'd0;
      band_lower   <= 4'd0;
      count_lower  <= '0;
      count_low    <= '0;
      band         <= 4'd8;
      code         <= 2'd0;
      bias_on      <= 1'b0;
      ring_on      <= 1'b0;
      div_run      <= 1'b0;
      preset       <= 1'b1;
      preset_dn    <= 1'b0;
      preset_up    <= 1'b0;
      loop_run     <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      band_count   <= '0;
      gain_count   <= '0;
    end else begin
      bias_on <= 1'b1;
      timer   <= timer + 1'b1;

      // measurement timing
      if (measuring) begin
        if (!counting && timer == settle_cycles - 1'b1) begin
          counting     <= 1'b1;
          timer        <= '0;
          window_start <= fdiv_count;
        end else if (done) begin
          counting <= 1'b0;
          timer    <= '0;
        end
      end

      if (recalibrate) begin
        state     <= RING;
        timer     <= '0;
        counting  <= 1'b0;
        loop_run  <= 1'b0;
        div_run   <= 1'b0;
        preset    <= 1'b1;
        preset_dn <= 1'b0;
        preset_up <= 1'b0;
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
      end else begin
        case (state)
          BIAS: begin
            if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
              state   <= RING;
              timer   <= '0;
              ring_on <= 1'b1;
            end
          end

          // binary search from the high bit, where a set bit adds capacitance and lowers the frequency
          RING: begin
            ring_on <= 1'b1;
            if (timer == TIMER_BITS'(RING_CYCLES - 1)) begin
              state     <= SEARCH;
              timer     <= '0;
              div_run   <= 1'b1;
              bit_index <= 3'd3;
              band_kept <= 4'd0;
              band      <= 4'd8;
            end
          end

          SEARCH: begin
            if (done) begin
              if (window_count >= WIDTH'(BAND_TARGET)) band_kept <= band;
              if (bit_index == 3'd0) begin
                state <= PICK_LOWER;
                band  <= (window_count >= WIDTH'(BAND_TARGET)) ? band : band_kept;
              end else begin
                bit_index <= bit_index - 1'b1;
                band <= ((window_count >= WIDTH'(BAND_TARGET)) ? band : band_kept)
                        | (4'd1 << (bit_index - 1'b1));
              end
            end
          end

          // the kept band is the slowest at or above the target, so the next code is counted too
          PICK_LOWER: begin
            if (done) begin
              count_lower <= window_count;
              band_lower  <= band;
              if (band == 4'd15) begin
                band_count <= window_count;
                if (distance(window_count) <= (WIDTH + 1)'(BAND_TOLERANCE)) begin
                  state <= GAIN_LOW;
                  preset_dn <= 1'b1;
                end else begin
                  state <= FAIL;
                end
              end else begin
                state <= PICK_UPPER;
                band  <= band + 1'b1;
              end
            end
          end

          PICK_UPPER: begin
            if (done) begin
              if (error_upper < error_lower) begin
                band_count <= window_count;
                if (error_upper <= (WIDTH + 1)'(BAND_TOLERANCE)) begin
                  state     <= GAIN_LOW;
                  preset_dn <= 1'b1;
                end else begin
                  state <= FAIL;
                end
              end else begin
                band       <= band_lower;
                band_count <= count_lower;
                if (error_lower <= (WIDTH + 1)'(BAND_TOLERANCE)) begin
                  state     <= GAIN_LOW;
                  preset_dn <= 1'b1;
                end else begin
                  state <= FAIL;
                end
              end
            end
          end

          GAIN_LOW: begin
            if (done) begin
              count_low <= window_count;
              preset_dn <= 1'b0;
              preset_up <= 1'b1;
              state     <= GAIN_HIGH;
            end
          end

          // the ring's gain is negative, so the count at the lower voltage is the larger
          GAIN_HIGH: begin
            if (done) begin
              preset_up  <= 1'b0;
              gain_count <= delta;
              div_run    <= 1'b0;
              if (delta[WIDTH] || delta == '0) begin
                state <= FAIL;
              end else begin
                code  <= pump_code(delta);
                state <= CLOSE;
              end
            end
          end

          CLOSE: begin
            if (timer == TIMER_BITS'(PRESET_SETTLE_CYCLES - 1)) begin
              preset   <= 1'b0;
              loop_run <= 1'b1;
              cal_done <= 1'b1;
              state    <= RUN;
            end
          end

          RUN: ;

          FAIL: begin
            cal_fail <= 1'b1;
            div_run  <= 1'b0;
          end

          default: state <= FAIL;
        endcase
      end
    end
  end

endmodule
