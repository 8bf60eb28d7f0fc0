por_block: power-on reset against supply ramps from 0 V, a dip to 1.0 V and a slow fall

* Four copies of the cell run side by side in one transient, each on its own supply, so that
* every figure comes from one run.

* RESET LOAD
* por_n drives the logic's input buffer (a clkbuf_4 in the routed netlist), whose output fans
* out to the few gates that reset the flip-flops, stood in for by 10 fF.
.subckt reset_load por_n vdd vss
Xbuffer por_n vss vss vdd vdd reset sky130_fd_sc_hd__clkbuf_4
Cwire por_n vss 20f
Creset reset vss 10f
.ends reset_load

* 10 US RAMP
* The cell's own current is read through Vidle, without its load.
Vramp10u src_10u 0 pwl(0 0 1u 0 11u {vdd})
Rramp10u src_10u vdd_10u 1
Vidle vdd_10u cell_10u 0
Xpor_10u cell_10u 0 por_10u por
Xload_10u por_10u vdd_10u 0 reset_load

* 100 US RAMP
Vramp100u src_100u 0 pwl(0 0 1u 0 101u {vdd})
Rramp100u src_100u vdd_100u 1
Xpor_100u vdd_100u 0 por_100u por
Xload_100u por_100u vdd_100u 0 reset_load

* 1 MS RAMP AND SLOW FALL
* Up in 1 ms, held for 200 us, then down at the same rate to 0.6 V.
Vramp1m src_1m 0 pwl(0 0 1u 0 1001u {vdd} 1.2m {vdd} {1.2m + 1m*(1 - 0.6/vdd)} 0.6)
Rramp1m src_1m vdd_1m 1
Xpor_1m vdd_1m 0 por_1m por
Xload_1m por_1m vdd_1m 0 reset_load

* DIP
* Up in 10 us, down to 1.0 V in 1 us at 50 us, held there for 20 us and back up in 1 us.
Vdip src_dip 0 pwl(0 0 1u 0 11u {vdd} 50u {vdd} 51u 1.0 71u 1.0 72u {vdd})
Rdip src_dip vdd_dip 1
Xpor_dip vdd_dip 0 por_dip por
Xload_dip por_dip vdd_dip 0 reset_load

.control
set num_threads=1
save v(vdd_10u) v(por_10u) i(vidle) v(vdd_100u) v(por_100u) v(vdd_1m) v(por_1m) v(vdd_dip) v(por_dip)

* The 1 ms ramps move the supply by at most 2 mV/us. A 0.5 us step limit keeps the supply read
* at release within 1 mV and resolves the delay of several us after the 10 us ramp, at about
* 5000 points in all.
tran 0.5u 2.2m 0 0.5u

let top = v(vdd_10u)[length(v(vdd_10u)) - 1]
let half = top / 2
let failed = 0

* 10 US RAMP
let t_release = -1
meas tran t_release when v(por_10u)=$&half rise=1
let vdd_release = -1
meas tran vdd_release find v(vdd_10u) at=$&t_release
if vdd_release < 0
  let failed = failed + 1
end
let delay_us = 1e6 * (t_release - 11u)
let release_pct = 100 * vdd_release / top
let release_10us_v = vdd_release

let idle = 1
meas tran idle avg i(vidle) from=2.0m to=2.2m
if idle > 0.5
  let failed = failed + 1
end
let idle_na = 1e9 * idle

* 100 US RAMP
let t_release_100u = -1
meas tran t_release_100u when v(por_100u)=$&half rise=1
let release_100us_v = -1
meas tran release_100us_v find v(vdd_100u) at=$&t_release_100u
if release_100us_v < 0
  let failed = failed + 1
end

* 1 MS RAMP AND SLOW FALL
* por_n is judged against half of its own supply, which is falling.
let t_release_1m = -1
meas tran t_release_1m when v(por_1m)=$&half rise=1
let release_1ms_v = -1
meas tran release_1ms_v find v(vdd_1m) at=$&t_release_1m
if release_1ms_v < 0
  let failed = failed + 1
end
let excess_1m = v(por_1m) - v(vdd_1m) / 2
let t_fall = -1
meas tran t_fall when excess_1m=0 fall=1 td=1.2m
let fall_v = -1
meas tran fall_v find v(vdd_1m) at=$&t_fall
if fall_v < 0
  let failed = failed + 1
end
let hysteresis_mv = 1000 * (release_1ms_v - fall_v)

* por_n edges while the supply is above 0.5 V, two without chatter
let high_1m = (excess_1m gt 0) * (v(vdd_1m) gt 0.5)
let last = length(high_1m) - 1
let steps = high_1m[1,$&last] - high_1m[0,$&last - 1]
let slow_edges = mean(abs(steps)) * length(steps)

* Highest por_n before release, in % of the supply, once the supply has passed 0.2 V
let early = (v(vdd_1m) gt 0.2) * (time lt t_release_1m - 5u)
let low_pct = 100 * vecmax(early * v(por_1m) / (v(vdd_1m) + 1e-3))

* DIP
* 1 when por_n was high before the dip, low through its last 10 us and high again at the end
let before = -1
meas tran before find v(por_dip) at=49u
let during = -1
meas tran during max v(por_dip) from=61u to=71u
let after = -1
meas tran after find v(por_dip) at=2.2m
if before < 0 | during < 0 | after < 0
  let failed = failed + 1
end
let dip_reset = (before gt half) * (during lt 0.25) * (after gt half)
let t_back = -1
meas tran t_back when v(por_dip)=$&half rise=1 td=72u
if t_back < 0
  let failed = failed + 1
end
let dip_release_us = 1e6 * (t_back - 72u)

print release_pct delay_us release_10us_v release_100us_v release_1ms_v fall_v hysteresis_mv slow_edges low_pct dip_reset dip_release_us idle_na
if failed > 0
  echo "por_block: $&failed measurements failed"
  quit 1
end
.endc
.end
