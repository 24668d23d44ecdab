// Mixed-signal harness of the sequencer: its 50 MHz clock, and one input and one output vector for d_cosim.
`timescale 1ns/1ps
module sequencer_cosim (
  input  logic [0:0]  inputs,   // reset_n
  output logic [11:0] outputs   // window, slow, hold, freq, rst from the top bit down
);

  logic clk = 1'b0;

  always #10 clk = ~clk;

  sequencer dut (
    .clk     (clk),
    .reset_n (inputs[0]),
    .rst     (outputs[0]),
    .freq    (outputs[4:1]),
    .hold    (outputs[5]),
    .slow    (outputs[6]),
    .window  (outputs[11:7])
  );

endmodule
