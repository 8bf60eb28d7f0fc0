monoloop disable at one of eight phases of clk_pad, 1.0 V control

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

* PHASES
* Every run is the same up to en_fall, so stepping en_fall by an eighth of the
* clk_pad period samples eight phases of one cycle. signoff runs each phase as a
* run of its own. clk_pad runs from the rise of run and is still speeding up: its
* period is about 114 ns at 3.5 us, where clk_out has been open for 1.2 us.
.param phase=0
.param first_fall=3.5u fall_step=14.25n phases=8
.csparam phase={phase}
.csparam first_fall={first_fall}
.csparam fall_step={fall_step}
.csparam phases={phases}

* EN PULSE
* en rises with the loop benches' enable and falls at en_fall. The bench buffer of
* sources.inc drives nothing here.
.param en_fall={first_fall + phase*fall_step}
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
alterparam vctrl_v = 1.0
reset

* RUN LENGTH
* A run stops 0.6 us after en falls, which holds three synchroniser edges, the
* low phase that closes the gate and two idle cycles. clk_pad runs on for about
* three cycles after en falls, past the last planned fall of the other runs, so
* every run measures the phases of all eight planned falls on its own clk_pad.
let enable = 0.5e-6
let after = 0.6e-6
let tstop = en_fall + after
set tstop_text = $&tstop
tran 0.5n $tstop_text

let supply = v(vdd)[0]
set tag = p$&phase
wrdata wave_{$tag}.txt v(clock) v(xdut.clk_pad) v(xdut.run) v(en)
echo "tag=$tag vdd=$&supply enable=$&enable en_fall=$&en_fall first_fall=$&first_fall fall_step=$&fall_step phases=$&phases" >> runs.txt
.endc
.end
