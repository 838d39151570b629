`timescale 1ps/1ps

module tb_logic_reset;

  logic refclk = 1'b0;
  logic rst_n = 1'bx;
  logic fdiv = 1'b0;
  logic drift_lo = 1'b0;
  logic drift_hi = 1'b0;
  logic we = 1'b0;
  logic [4:0] addr = '0;
  logic [15:0] wdata = '0;

  logic [15:0] rdata;
  logic en, en_osc, en_cp, hold_div, hold_pfd, preset, preset_dn, preset_up;
  logic band0, band1, band2, band3, code0, code1, s0, s1, s2, s3, lock;

  gimbalclock_logic dut (.*);

  always #4167 refclk = ~refclk;

  // unknown bits of every output, named
  function automatic int unknown(input string when);
    int count;
    count = 0;
    `define LOGIC_CHECK(port) if ($isunknown(port)) begin count += $bits(port); $display("unknown %s %s", when, `"port`"); end
    `LOGIC_CHECK(rdata)
    `LOGIC_CHECK(en)
    `LOGIC_CHECK(en_osc)
    `LOGIC_CHECK(en_cp)
    `LOGIC_CHECK(hold_div)
    `LOGIC_CHECK(hold_pfd)
    `LOGIC_CHECK(preset)
    `LOGIC_CHECK(preset_dn)
    `LOGIC_CHECK(preset_up)
    `LOGIC_CHECK(band0)
    `LOGIC_CHECK(band1)
    `LOGIC_CHECK(band2)
    `LOGIC_CHECK(band3)
    `LOGIC_CHECK(code0)
    `LOGIC_CHECK(code1)
    `LOGIC_CHECK(s0)
    `LOGIC_CHECK(s1)
    `LOGIC_CHECK(s2)
    `LOGIC_CHECK(s3)
    `LOGIC_CHECK(lock)
    `undef LOGIC_CHECK
    return count;
  endfunction

  // Reset comes out of an unknown power-up level with refclk running and fdiv still. Every
  // register address is read once reset has been released.
  int total;
  initial begin
    total = 0;
    #100 rst_n = 1'b0;
    #1000;
    total += unknown("in reset");
    repeat (4) @(posedge refclk);
    total += unknown("in reset");
    @(negedge refclk) rst_n = 1'b1;
    repeat (4) @(posedge refclk);
    for (int address = 0; address < 32; address++) begin
      @(negedge refclk) addr = address[4:0];
      #1 total += unknown("after reset");
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
