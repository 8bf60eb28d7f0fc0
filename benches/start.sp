monoloop start transient on the summing node and vc, from enable at 0.6 V control

.include benches/sources.inc
.include benches/pad_load.inc
.include circuits/monoloop_analog.spice

Xdut vdd 0 run vctrl vref ibias vref clock monoloop_analog
Xload vddb 0 clock pad_load

.control
set num_threads=1
save v(xdut.sum) v(xdut.vc) v(xdut.hold) v(run) v(vdd)

* FROM ENABLE
* Four microseconds cover the hold release at slow and the first few cycles after it.
let enable = 0.5e-6
let tstop = enable + 4e-6
tran 0.5n $&tstop

* LEVELS
* The transient's plot holds its own copies of the bookkeeping.
let enable = 0.5e-6
let tstop = enable + 4e-6
let half = 0.5*v(vdd)[0]
let sum_min = 1e9
let sum_max = 1e9
let vc_min = 1e9
let release = -1
meas tran sum_min min v(xdut.sum) from=$&enable to=$&tstop
meas tran sum_max max v(xdut.sum) from=$&enable to=$&tstop
meas tran vc_min min v(xdut.vc) from=$&enable to=$&tstop
meas tran release when v(xdut.hold)=$&half fall=1 td=$&enable
if sum_min > 1e8 or sum_max > 1e8 or vc_min > 1e8
  echo "start: a level measure failed"
  quit 1
end
if release < enable
  echo "start: the reset hold never released"
  quit 1
end

* FIGURES
let sum_min_v = sum_min
let sum_max_v = sum_max
let vc_min_v = vc_min
let release_us = (release - enable)*1e6
print sum_min_v sum_max_v vc_min_v release_us
.endc
.end
