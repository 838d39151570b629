`timescale 1ps/1ps

module fdiv_count #(
    parameter int WIDTH = 12
) (
    input  logic             fdiv,
    input  logic             refclk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary, binary_next, gray, gray_meta, gray_sync;

  assign binary_next = binary + 1'b1;

  // The counter steps on the falling edge of fdiv, because in lock the rising edge sits on the
  // refclk edge that samples it. It is cleared only by the power-on reset, while the dividers are
  // held and fdiv is still.
  always_ff @(negedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray_code);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = gray_code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ gray_code[i];
    return result;
  endfunction

  assign count = to_binary(gray_sync);

endmodule
