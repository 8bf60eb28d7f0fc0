monoloop disable at eight phases of clk_pad, 1.0 V control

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
* en rises with the loop benches' enable and falls at en_fall. The bench buffer of
* sources.inc drives nothing here.
.param en_fall=3.5u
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
set tags = ( p0 p1 p2 p3 p4 p5 p6 p7 )
alterparam vctrl_v = 1.0

* PHASES
* Every run is the same up to en_fall, so stepping en_fall by an eighth of the
* clk_pad period samples eight phases of one cycle. clk_pad runs from the rise
* of run and is still speeding up: its period is about 114 ns at 3.5 us, where
* clk_out has been open for 1.2 us. A run stops 0.6 us after en falls, which
* holds three synchroniser edges, the low phase that closes the gate and two
* idle cycles.
let enable = 0.5e-6
let first_fall = 3.5e-6
let step = 14.25e-9
let after = 0.6e-6
let k = 0
while k < 8
  let fall = first_fall + k * step
  alterparam en_fall = $&fall
  reset
  let tstop = fall + after
  set tstop_text = $&tstop
  tran 0.5n $tstop_text
  let supply = v(vdd)[0]
  let position = k + 1
  set tag = $tags[$&position]
  wrdata wave_{$tag}.txt v(clock) v(xdut.clk_pad) v(xdut.run) v(en)
  echo "tag=$tag vdd=$&supply enable=$&enable en_fall=$&fall" >> runs.txt
  destroy all
  let k = k + 1
end
.endc
.end
