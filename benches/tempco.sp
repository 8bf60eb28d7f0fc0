monoloop f R C at 0, 27 and 85 C, 0.2 and 1.0 V control
* Written by benches/make_decks.py, do not edit.

* Against reltol 1e-4, 3e-4 moved the frequency at 0.6 V by 0.004 % and left
* 0.07 % of numerical cycle-to-cycle scatter, in about 60 % of the time. 1e-3
* left 0.46 % of scatter, which the ringing figure would read as ringing. The
* time step stays at 0.5 ns: 2 ns left 1.3 % of scatter.
.option reltol=3e-4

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
set tags = ( v0p2_t0 v0p2_t27 v0p2_t85 v1p0_t0 v1p0_t27 v1p0_t85 )
let controls = vector(7)
let controls[0] = 0.2
let controls[1] = 0.2
let controls[2] = 0.2
let controls[3] = 1.0
let controls[4] = 1.0
let controls[5] = 1.0
let supplies = vector(7)
let supplies[0] = 0
let supplies[1] = 0
let supplies[2] = 0
let supplies[3] = 0
let supplies[4] = 0
let supplies[5] = 0
let temps = vector(7)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 85
let temps[3] = 0
let temps[4] = 27
let temps[5] = 85
let k = 0
while k < 6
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
