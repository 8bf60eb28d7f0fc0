* Load on clk_pad: the control logic's clock root buffer, which drives the
* kit clock gate and about 100 fF of flip-flop clock pins, plus 50 fF of wire.
* clk_pad sees only the root buffer's input, so the clock gate behind it is
* stood in for by its CLK pin capacitance (4.2 fF in the kit's typical Liberty),
* which takes 20 of the about 250 transistors out of every loop bench step.
.subckt pad_load vdd vss clk_pad
Xroot clk_pad vss vss vdd vdd root sky130_fd_sc_hd__clkbuf_4
Cgate root vss 4.2f
Cpins root vss 100f
Cwire clk_pad vss 50f
.ends pad_load
