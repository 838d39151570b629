`timescale 1ps/1ps

module spread_sync #(
    parameter logic [23:0] K_RESET = 24'd11184811,
    parameter logic [15:0] STEP_RESET = 16'd2889
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        spread_in,
    input  logic [23:0] k_in,
    input  logic [15:0] step_in,
    input  logic        fdiv,
    input  logic        fdiv_rst_n,
    output logic        spread,
    output logic [23:0] k_top,
    output logic [15:0] step
);

  logic [40:0] shadow, current, captured;
  logic request, acknowledge, request_sync, acknowledge_sync;

  assign current = {spread_in, k_in, step_in};

  // the shadow holds still from a request until its acknowledge returns
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      shadow  <= {1'b0, K_RESET, STEP_RESET};
      request <= 1'b0;
    end else if (request == acknowledge_sync && shadow != current) begin
      shadow  <= current;
      request <= !request;
    end
  end

  sync2 request_crossing (
      .clk(fdiv),
      .rst_n(fdiv_rst_n),
      .d(request),
      .q(request_sync)
  );

  always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
    if (!fdiv_rst_n) begin
      captured    <= {1'b0, K_RESET, STEP_RESET};
      acknowledge <= 1'b0;
    end else if (request_sync != acknowledge) begin
      captured    <= shadow;
      acknowledge <= request_sync;
    end
  end

  sync2 acknowledge_crossing (
      .clk(refclk),
      .rst_n(rst_n),
      .d(acknowledge),
      .q(acknowledge_sync)
  );

  assign {spread, k_top, step} = captured;

endmodule
