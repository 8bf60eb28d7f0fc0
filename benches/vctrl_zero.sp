monoloop disable with the control input at 0 V

* The product top carries the logic's kit cells, so reltol is 1e-4 as in the
* function deck: at 3e-4 Newton can accept a point where a flip-flop's latch
* flips at the steep clk_pad edge (doc/notes/function-fast-count.md).
.option reltol=1e-4

* KLU solves the product top's matrix in about 12 % less time than the default
* sparse solver, with clk_out edges within 70 ps over 6 us (function deck, tt).
.option klu

.include benches/sources.inc
.include benches/pad_load.inc
.include circuits/monoloop_analog.spice
.include circuits/monoloop.spice

* EN PULSE
* A control DAC at reset gives 0 V, so the integrator drives vc to its top and the
* core runs down towards its floor, where the core of d7e8fd1 stopped for good
* after 4.86 us. en falls at 10 us. The bench buffer of sources.inc drives nothing here.
.param en_fall=10u
.csparam en_fall={en_fall}
Vpulse pulse_src 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vsup} {en_fall} {vsup} {en_fall+1n} 0)
Xpulse pulse_src 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* customer load on clk_out: a kit clock buffer and 50 fF
Xdut vdd 0 en vctrl vref ibias clock ready monoloop
Cready ready 0 50f
Xload clock 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4
Cload clock 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clock) v(xdut.clk_pad) v(xdut.run) v(en) v(vdd)
alterparam vctrl_v = 0
reset

* RUN LENGTH
* A run stops 12 us after en falls, which holds the three synchroniser edges and the
* low phase that closes the gate near the floor (about 2.9 us a cycle at tt) and
* ends before en_late falls, 19.5 us after en at tt.
let enable = 0.5e-6
let after = 12e-6
let tstop = en_fall + after
set tstop_text = $&tstop
tran 0.5n $tstop_text

let supply = v(vdd)[0]
wrdata wave_v0.txt v(clock) v(xdut.clk_pad) v(xdut.run) v(en)
echo "tag=v0 vdd=$&supply enable=$&enable en_fall=$&en_fall" >> runs.txt
.endc
.end
