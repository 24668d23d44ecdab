// Testbench that does not compile.
module sequencer_syntax_error_tb;
  initial begin
    $display("SUMMARY failures=0 cycles=1")
    $finish;
  end
endmodule
