opamp input-referred offset, one operating point

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vrun run 0 {vdd}
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Cnbias nbias 0 200f

* DEVICE UNDER TEST
Xdut vdd 0 run 0 ibias nbias 0 inn out opamp

* The servo holds out at mid-supply by moving inn, so v(inn) is the offset that the loop sees.
Vtarget target 0 {vdd/2}
Eservo inn 0 out target 1

.control
set num_threads=1
op
let offset_mv = 1000*v(inn)
let vout = v(out)
print offset_mv vout
.endc
.end
