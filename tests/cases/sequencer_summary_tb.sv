// Testbench that prints a summary line and nothing else.
module sequencer_summary_tb;
  initial begin
    $display("SUMMARY failures=2 cycles=40");
    $finish;
  end
endmodule
