`timescale 1ps/1ps

module triangle #(
    parameter int PERIOD = 3871,
    parameter logic [23:0] K_MIN = 24'd5592405
) (
    input  logic        fdiv,
    input  logic        rst_n,
    input  logic        spread,
    input  logic [23:0] k_top,
    input  logic [15:0] step,
    output logic [23:0] k
);

  localparam int HALF = PERIOD / 2;

  logic [11:0] phase;
  logic [24:0] offset, lowered;
  logic floored;

  // down for HALF periods, one period flat when PERIOD is odd, then up for HALF
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= '0;
      offset <= '0;
    end else if (!spread) begin
      phase  <= '0;
      offset <= '0;
    end else begin
      phase <= (phase == 12'(PERIOD - 1)) ? '0 : phase + 1'b1;
      if (phase < 12'(HALF)) offset <= offset + {9'd0, step};
      else if (phase >= 12'(PERIOD - HALF)) offset <= offset - {9'd0, step};
    end
  end

  assign lowered = {1'b0, k_top} - offset;

  assign floored = lowered[24] || (lowered[23:0] < K_MIN);
  assign k = !spread ? k_top : floored ? K_MIN : lowered[23:0];

endmodule
