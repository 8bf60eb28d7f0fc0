.subckt tails vdd vss
.ends tails
.subckt sky130_fd_sc_hd__clkbuf_4 A X
.ends sky130_fd_sc_hd__clkbuf_4
