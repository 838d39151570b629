`timescale 1ps/1ps

module standby #(
    parameter int RING_START_CYCLES = 4
) (
    input  logic refclk,
    input  logic rst_n,
    input  logic ring_on,
    input  logic div_run_cal,
    input  logic loop_run,
    input  logic sleep,
    output logic en_osc,
    output logic hold_div,
    output logic hold_pfd,
    output logic en_cp,
    output logic track,
    output logic asleep
);

  typedef enum logic [2:0] {
    CALIBRATE,
    WAKE,
    AWAKE,
    STOP_PFD,
    STOP_DIVIDERS,
    ASLEEP
  } state_t;

  localparam int TIMER_BITS = $clog2(RING_START_CYCLES + 1);

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic ring, dividers, pfd_allow, pfd_run;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= CALIBRATE;
      timer     <= '0;
      ring      <= 1'b0;
      dividers  <= 1'b0;
      pfd_allow <= 1'b0;
    end else if (!loop_run) begin
      state     <= CALIBRATE;
      timer     <= '0;
      ring      <= ring_on;
      dividers  <= div_run_cal;
      pfd_allow <= 1'b0;
    end else begin
      case (state)
        CALIBRATE: begin
          if (sleep) state <= ASLEEP;
          else state <= WAKE;
          ring     <= !sleep;
          dividers <= 1'b0;
          timer    <= '0;
        end

        // ring first, then the dividers on a rising edge and the PFD on the falling edge after it
        WAKE: begin
          ring  <= 1'b1;
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(RING_START_CYCLES - 1)) begin
            dividers  <= 1'b1;
            pfd_allow <= 1'b1;
            state     <= AWAKE;
          end
        end

        AWAKE: begin
          if (sleep) begin
            pfd_allow <= 1'b0;
            state     <= STOP_PFD;
          end
        end

        STOP_PFD: begin
          if (!pfd_run) begin
            dividers <= 1'b0;
            state    <= STOP_DIVIDERS;
          end
        end

        STOP_DIVIDERS: begin
          ring  <= 1'b0;
          state <= ASLEEP;
        end

        ASLEEP: begin
          if (!sleep) begin
            timer <= '0;
            state <= WAKE;
          end
        end

        default: state <= CALIBRATE;
      endcase
    end
  end

  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) pfd_run <= 1'b0;
    else pfd_run <= pfd_allow && dividers;
  end

  assign en_osc   = ring;
  assign hold_div = !dividers;
  assign hold_pfd = !pfd_run;
  assign en_cp    = pfd_run;
  assign track    = pfd_run;
  assign asleep   = (state == ASLEEP);

endmodule
