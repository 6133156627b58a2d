`timescale 1ns / 1ns
// Trim search against an ideal comparator and DAC: prints the held code, the residue and the cycles to done.
module sar_residue_tb;
  localparam real LSB_NA = 23.4;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic cmp = 1'b0;
  logic cal, res, stb, half, done;
  logic [7:0] code;
  real offset_na;
  integer cycles;

  cal_sar dut (.*);

  always #50 clk = ~clk;

  // sense node drifts up when the net current into it is positive
  function automatic real net_na();
    return offset_na + ($itor(code) - 128.0) * LSB_NA - (half ? LSB_NA / 2.0 : 0.0);
  endfunction

  always @(posedge stb) cmp <= (net_na() > 0.0);

  always @(posedge clk) if (!rst && !done) cycles <= cycles + 1;

  initial begin
    if (!$value$plusargs("offset_na=%f", offset_na)) $fatal(1, "no +offset_na");
    cycles = 0;
    #520 rst = 1'b0;
    fork
      wait (done);
      #50000 $fatal(1, "done never rose");
    join_any
    #200;
    $display("code=%0d residue_na=%f cycles=%0d half=%0d", code, net_na(), cycles, half);
    $finish;
  end
endmodule
