* Load on clk_pad: the two clock root buffers of monoloop_ctrl's routed netlist
* (circuits/monoloop_ctrl.spice), plus 50 fF of wire. Each root drives the next
* clkbuf_2 of its tree, stood in for by its input capacitance, which keeps the
* tree's flip-flops out of every loop bench step.
.subckt pad_load vdd vss clk_pad
Xroot clk_pad vss vss vdd vdd root sky130_fd_sc_hd__clkbuf_2
Xroot_regs clk_pad vss vss vdd vdd root_regs sky130_fd_sc_hd__clkbuf_2
Croot root vss 10f
Croot_regs root_regs vss 10f
Cwire clk_pad vss 50f
.ends pad_load
