monoloop whole circuit from enable at 0.6 V control
* Written by benches/make_decks.py, do not edit.

* Against reltol 1e-4, 3e-4 moved the frequency at 0.6 V by 0.004 %. 1e-3 left
* 0.46 % of numerical cycle-to-cycle scatter, which the ringing figure would read
* as ringing.
* Decks with the logic's kit cells keep reltol at 1e-4 with the default trtol. The
* kit cells' nodes hold a few fC, so at 3e-4 one step could span the clock tree and
* the count's flip-flops took wrong states at fast (doc/notes/function-fast-count.md,
* doc/notes/pad-edge-count.md).
.option reltol=1e-4 trtol=7

* KLU solves the product top's matrix in about 12 % less time than the default
* sparse solver, with clk_out edges within 70 ps over 6 us (function deck, tt).
.option klu

.include benches/sources.inc
.include benches/replica.inc
.include benches/pad_load.inc
.include circuits/monoloop_analog.spice

* Temperature probe, so that runs.txt records the temperature each run simulated
Btemp tsense 0 V=temper

* The corner's own supply, from which the wait after enable is chosen
Vcorner corner_supply 0 {vdd}

.include circuits/monoloop.spice

* customer load on clk_out: a kit clock buffer and 50 fF
Xdut vdd 0 run vctrl vref ibias clock ready monoloop
Cready ready 0 50f
Xload clock 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4
Cload clock 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clock) v(vdd) v(tsense) v(corner_supply)
let enable = 0.5e-6
set tags = ( v0p6 )
let controls = vector(2)
let controls[0] = 0.6
let supplies = vector(2)
let supplies[0] = 0
let temps = vector(2)
let temps[0] = -273
let k = 0
while k < 1
  let vc = controls[k]
  alterparam vctrl_v = $&vc
  let vs = supplies[k]
  if vs > 0
    alterparam vsup = $&vs
  end

  reset
  let tc = temps[k]
  if tc > -100
    option temp = $&tc
  end
  alter vrrep dc = $&vc
  op
  let r_ohm = vc / (-i(vrrep))
  set r_text = $&r_ohm
  set vdd_text = $&v(vdd)
  set temp_text = $&v(tsense)
  set wait_text = 1.2e-05
  if v(corner_supply) < 1.89
    set wait_text = 1.5e-05
  end
  if v(corner_supply) < 1.71
    set wait_text = 2e-05
  end
  ac lin 1 1meg 1meg
  let c_f = imag(-i(vcrep)) / (2*pi*1e6)
  set c_text = $&c_f
  let tstop = enable + $wait_text + 28 * $r_text * $c_text / vc
  set tstop_text = $&tstop
  tran 0.5n $tstop_text
  let position = k + 1
  set tag = $tags[$&position]
  wrdata wave_{$tag}.txt v(clock)
  echo "tag=$tag vctrl=$&vc vdd=$vdd_text temp=$temp_text r_ohm=$r_text c_f=$c_text enable=$&enable wait=$wait_text" >> runs.txt
  destroy all
  let k = k + 1
end
.endc
.end
