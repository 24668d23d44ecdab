// Testbench that ends without its summary line.
module sequencer_no_summary_tb;
  initial begin
    $display("FAIL at 0 ns: stand-in failure");
    $finish;
  end
endmodule
