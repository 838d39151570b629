`timescale 1ps/1ps

module drift (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       drift_lo,
    input  logic       drift_hi,
    input  logic [1:0] clear,
    output logic [1:0] now,
    output logic [1:0] sticky
);

  sync2 #(.WIDTH(2)) comparators (
      .clk(refclk),
      .rst_n(rst_n),
      .d({drift_hi, drift_lo}),
      .q(now)
  );

  // a flag that is still asserted sets again on the cycle after a clear
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) sticky <= '0;
    else sticky <= (sticky & ~clear) | now;
  end

endmodule
