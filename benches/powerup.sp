monoloop power-up with en tied to vdd, 1.0 V control

* The product top carries the logic's kit cells, so reltol is 1e-4 as in the
* function deck: at 3e-4 Newton can accept a point where a flip-flop's latch
* flips at the steep clk_pad edge (doc/notes/function-fast-count.md).
.option reltol=1e-4

* KLU solves the product top's matrix in about 12 % less time than the default
* sparse solver, with clk_out edges within 70 ps over 6 us (function deck, tt).
.option klu

.include benches/pad_load.inc
.include circuits/monoloop_analog.spice
.include circuits/monoloop.spice

* SUPPLY
* The ramp starts from 0 V, so every node starts discharged, as in por_block.
.param vsup={vdd}
Vdd vdd 0 pwl(0 0 1u 0 11u {vsup})

* bench load on a supply of its own, kept out of the IP's current
Vddb vddb 0 {vsup}

* INPUTS
* The reference, the control voltage and the bias current come up with the
* supply, as on-chip sources would, with the loop benches' source impedances.
Vctrl ctrl_src 0 pwl(0 0 1u 0 11u 1.0)
Rctrl ctrl_src vctrl 100
Vref ref_src 0 pwl(0 0 1u 0 11u 1.0)
Rref ref_src vref 1k
Ibias vdd ibias pwl(0 0 1u 0 11u 5u)
Rbias vdd ibias 10meg

* DEVICE UNDER TEST
* en is tied straight to vdd, the hardest case: it is high from the first millivolt.
Xdut vdd 0 vdd vctrl vref ibias clock ready monoloop
Cready ready 0 50f
Xload clock 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4
Cload clock 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clock) v(ready) v(xdut.clk_pad) v(xdut.run) v(xdut.por_n)

* por_n rises about 6.1 us after the ramp at tt (por_block), the hold takes 1.6 us
* and clk_out opens 8 edges of 100 ns later, so 21 us leaves about 15 clk_out cycles.
tran 0.5n 21u
wrdata wave_powerup.txt v(vdd) v(clock) v(ready) v(xdut.clk_pad) v(xdut.run) v(xdut.por_n)
let supply = v(vdd)[length(v(vdd)) - 1]
echo "tag=powerup vdd=$&supply ramp_start=1e-6 ramp_end=1.1e-5" >> runs.txt
.endc
.end
