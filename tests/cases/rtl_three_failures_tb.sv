// A bench with three failed checks out of four.
module rtl_three_failures_tb;
  initial begin
    $display("FAIL at 1 ns: first");
    $display("FAIL at 2 ns: second");
    $display("FAIL at 3 ns: third");
    $display("checks = 4");
    $display("failures = 3");
    $finish;
  end
endmodule
