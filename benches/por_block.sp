por_block: power-on reset against a 10 us supply ramp

* SUPPLY
* The ramp starts from 0 V, so every node of the cell starts discharged.
Vdd vdd_s 0 pwl(0 0 1u 0 11u {vdd})
Rdd vdd_s vdd 1
Vss vss 0 0

* DEVICE UNDER TEST
Xpor vdd vss por_n por

* LOAD
* The reset pins of the control logic's flip-flops and its clock gate
Cload por_n vss 50f

.control
set num_threads=1
save vdd por_n xpor.ramp vdd#branch
tran 5n 80u 0 10n

let top = v(vdd)[length(v(vdd)) - 1]
let half = top / 2
let failed = 0

* RELEASE
let t_full = 11u
let t_release = -1
meas tran t_release when v(por_n)=$&half rise=1
if t_release < 0
  echo "por_block: por_n never rose"
  quit 1
end
let delay_us = 1e6 * (t_release - t_full)

* SUPPLY AT RELEASE
let vdd_release = -1
meas tran vdd_release find v(vdd) at=$&t_release
if vdd_release < 0
  let failed = failed + 1
end
let release_pct = 100 * vdd_release / top

* IDLE CURRENT
let idle = 1
meas tran idle avg i(vdd) from=70u to=80u
let idle_na = -1e9 * idle

if failed > 0
  echo "por_block: $&failed measurements failed"
  quit 1
end
print delay_us release_pct idle_na
.endc
.end
