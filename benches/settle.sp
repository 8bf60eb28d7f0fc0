monoloop settling from enable at 0.2 and 1.0 V control
* Written by benches/make_decks.py, do not edit.

* Against reltol 1e-4, 3e-4 moved the frequency at 0.6 V by 0.004 %. 1e-3 left
* 0.46 % of numerical cycle-to-cycle scatter, which the ringing figure would read
* as ringing.
* The start is read over a 10 us window, with the default trtol.
.option reltol=3e-4 trtol=7

.include benches/sources.inc
.include benches/replica.inc
.include benches/pad_load.inc
.include circuits/monoloop_analog.spice

* Temperature probe, so that runs.txt records the temperature each run simulated
Btemp tsense 0 V=temper

* The corner's own supply, from which the wait after enable is chosen
Vcorner corner_supply 0 {vdd}

Xdut vdd 0 run vctrl vref ibias vref clock monoloop_analog
Xload vddb 0 clock pad_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clock) v(vdd) v(tsense) v(corner_supply)
let enable = 0.5e-6
set tags = ( v0p2 v1p0 )
let controls = vector(3)
let controls[0] = 0.2
let controls[1] = 1.0
let supplies = vector(3)
let supplies[0] = 0
let supplies[1] = 0
let temps = vector(3)
let temps[0] = -273
let temps[1] = -273
let k = 0
while k < 2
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
  set wait_text = 1.7e-05
  ac lin 1 1meg 1meg
  let c_f = imag(-i(vcrep)) / (2*pi*1e6)
  set c_text = $&c_f
  let tstop = enable + 2.7e-05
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
