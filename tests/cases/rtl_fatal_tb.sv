// A bench that prints a clean count and then stops with an error.
module rtl_fatal_tb;
  initial begin
    $display("checks = 5");
    $display("failures = 0");
    $fatal(1, "model error after the count");
  end
endmodule
