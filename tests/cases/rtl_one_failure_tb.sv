// A bench with one failed check out of two.
module rtl_one_failure_tb;
  initial begin
    $display("FAIL at 1 ns: only");
    $display("checks = 2");
    $display("failures = 1");
    $finish;
  end
endmodule
