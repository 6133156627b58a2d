`timescale 1ns / 1ps
// Reset test of cal_sar: no output may be unknown or floating once reset has first been asserted.
module cal_sar_reset_tb;
  localparam real LSB_NA = 23.4;
  localparam real OFFSET_NA = -640.0;
  localparam int WAIT_LIMIT = 1000;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic cmp = 1'bx;
  logic cal, res, stb, half, done;
  logic [7:0] code;
  bit clock_on = 1'b0;

  cal_sar dut (.*);

  always #50 if (clock_on) clk = ~clk;

  integer failures = 0;
  integer checks = 0;
  bit armed = 1'b0;

  // Each check runs 1 ps after its event, once the zero-delay logic has settled. Icarus 13 gives
  // $isunknown of a concatenation as 1 for known bits, so the reduction XOR is tested instead.
  task automatic check_known(input string event_name);
    #0.001;
    checks++;
    if ((^{cal, res, stb, half, done, code}) === 1'bx) begin
      failures++;
      $display("FAIL at %0t: after %s, outputs cal %b res %b stb %b half %b done %b code %b",
               $realtime, event_name, cal, res, stb, half, done, code);
    end
  endtask

  always @(rst) begin
    if (rst === 1'b1) armed = 1'b1;
    if (armed) fork check_known("a reset edge"); join_none
  end

  always @(posedge clk) if (armed) fork check_known("a rising clock edge"); join_none
  always @(negedge clk) if (armed) fork check_known("a falling clock edge"); join_none
  always @(cal, res, stb, half, done, code) if (armed) fork check_known("an output change"); join_none

  // The comparator output is unknown until its first decision, as after power-up.
  always @(posedge stb) cmp <= (OFFSET_NA + ($itor(code) - 128.0) * LSB_NA - (half ? LSB_NA / 2.0 : 0.0) > 0.0);

  task automatic run_until_done();
    for (int i = 0; i < WAIT_LIMIT && done !== 1'b1; i++) @(posedge clk) #1;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Power-up with the clock stopped, reset asserted before its first edge
    #37 rst = 1'b1;
    #176 clock_on = 1'b1;
    repeat (5) @(posedge clk);
    #20 rst = 1'b0;
    run_until_done();
    checks++;
    if (done !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: DONE never rose", $realtime);
    end
    repeat (10) @(posedge clk);

    // Reset in the middle of calibration
    #30 rst = 1'b1;
    repeat (3) @(posedge clk);
    #20 rst = 1'b0;
    repeat (150) @(posedge clk);
    #30 rst = 1'b1;

    // Clock stopped during reset, then released on a rising clock edge
    @(negedge clk) clock_on = 1'b0;
    #500 clock_on = 1'b1;
    repeat (4) @(posedge clk);
    rst = 1'b0;
    run_until_done();

    // Reset while DONE is high, and a pulse shorter than a clock period
    repeat (10) @(posedge clk);
    #10 rst = 1'b1;
    #3 rst = 1'b0;
    repeat (40) @(posedge clk);
    #10 rst = 1'b1;
    #20 rst = 1'b0;
    run_until_done();
    repeat (10) @(posedge clk);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
