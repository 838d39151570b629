`timescale 1ps/1ps

module mash111 #(
    parameter logic [23:0] ACC1_RESET = '0,
    parameter logic [23:0] ACC2_RESET = '0,
    parameter logic [23:0] ACC3_RESET = '0,
    parameter logic [2:0]  CARRY_RESET = '0,
    parameter logic [3:0]  S_RESET = 4'd4
) (
    input  logic        fdiv,
    input  logic        rst_n,
    input  logic [23:0] k,
    output logic [3:0]  s
);

  logic [23:0] acc1, acc2, acc3;
  logic [24:0] sum1, sum2, sum3;
  logic        c2_d, c3_d, c3_dd;
  logic [3:0]  s_next;

  // three chained first-order stages, each fed the residue of the one before
  assign sum1 = {1'b0, acc1} + {1'b0, k};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[23:0]};

  // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, in -3..+4; the 4-bit sum wraps
  // in between but the result always lands in 1..8
  assign s_next = 4'd4 + {3'b0, sum1[24]} + {3'b0, sum2[24]} + {3'b0, sum3[24]}
                  + {3'b0, c3_dd} - {3'b0, c2_d} - {2'b0, c3_d, 1'b0};

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      acc1  <= ACC1_RESET;
      acc2  <= ACC2_RESET;
      acc3  <= ACC3_RESET;
      c2_d  <= CARRY_RESET[2];
      c3_d  <= CARRY_RESET[1];
      c3_dd <= CARRY_RESET[0];
      s     <= S_RESET;
    end else begin
      acc1  <= sum1[23:0];
      acc2  <= sum2[23:0];
      acc3  <= sum3[23:0];
      c2_d  <= sum2[24];
      c3_d  <= sum3[24];
      c3_dd <= c3_d;
      s     <= s_next;
    end
  end

endmodule
