`timescale 1ns/1ps

module tb_mash111;

  logic        fdiv = 1'b0;
  logic        rst_n = 1'b0;
  logic [23:0] k = '0;
  logic [3:0]  s;

  mash111 dut (.fdiv(fdiv), .rst_n(rst_n), .k(k), .s(s));

  always #4.04 fdiv = ~fdiv;

  int unsigned cycles;
  longint      total;
  int unsigned histogram[16];

  // reset, then count every s seen after a rising edge
  task automatic run_case(input logic [23:0] value);
    k = value;
    rst_n = 1'b0;
    repeat (2) @(negedge fdiv);
    rst_n = 1'b1;
    total = 0;
    foreach (histogram[i]) histogram[i] = 0;
    repeat (cycles) begin
      @(negedge fdiv);
      if ($isunknown(s)) begin
        $display("unknown s at %t", $time);
        $finish;
      end
      total += s;
      histogram[s]++;
    end
    $write("case k=%0d cycles=%0d total=%0d histogram=", value, cycles, total);
    foreach (histogram[i]) $write("%0d%s", histogram[i], i == 15 ? "\n" : ",");
  endtask

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1 << 20;
    run_case(24'd11184811);
    run_case(24'd5592405);
    run_case(24'd16777215);
    run_case(24'd1);
    run_case(24'd0);
    $display("done");
    $finish;
  end

endmodule
