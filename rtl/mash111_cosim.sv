`timescale 1ps/1ps

// one input vector and one output vector, because d_cosim maps ports by
// position: control = {fdiv, rst_n, step}, and step selects K_AFTER.
module mash111_cosim #(
    parameter logic [23:0] K_BEFORE = 24'd11184811,
    parameter logic [23:0] K_AFTER = 24'd11184811,
    parameter logic [23:0] ACC1_RESET = '0,
    parameter logic [23:0] ACC2_RESET = '0,
    parameter logic [23:0] ACC3_RESET = '0,
    parameter logic [2:0]  CARRY_RESET = '0,
    parameter logic [3:0]  S_RESET = 4'd4
) (
    input  logic [2:0] control,
    output logic [3:0] s
);

  logic [23:0] k;

  assign k = control[0] ? K_AFTER : K_BEFORE;

  mash111 #(
      .ACC1_RESET(ACC1_RESET),
      .ACC2_RESET(ACC2_RESET),
      .ACC3_RESET(ACC3_RESET),
      .CARRY_RESET(CARRY_RESET),
      .S_RESET(S_RESET)
  ) modulator (
      .fdiv(control[2]),
      .rst_n(control[1]),
      .k(k),
      .s(s)
  );

endmodule
