// Behavioural model of the kit clock gate for the benches only.
`timescale 1ns / 1ps
module sky130_fd_sc_hd__dlclkp_4 (
  input  wire CLK,
  input  wire GATE,
  output wire GCLK
);

  reg latched;

  // Transparent while CLK is low
  always @(CLK or GATE)
    if (!CLK)
      latched <= GATE;

  assign GCLK = CLK & latched;

endmodule
