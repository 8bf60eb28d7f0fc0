model: op-amp offset, DC gain and GBW in the integrator, signed

* SUPPLIES AND BIAS
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vrun run 0 {vdd}
Vctrl vctrl 0 0.6
Vtarget target 0 {vdd/2}

* VOLTAGE INJECTION COPY
Ibias_a vdd_bias ibias_a 5u
Rbias_a vdd_bias ibias_a 10meg
Cnbias_a nbias_a 0 300f
Xdut_a vdd_a 0 run 0 ibias_a nbias_a 0 sum_a drive_a opamp
Vprobe_a vc_a drive_a dc 0 ac 1
Cint_a vc_a sum_a 12p
Cload_a vc_a 0 300f
Rin_a vctrl sum_a 200k
Cf_a sum_a 0 0.5p
Csum_a sum_a 0 200f
* The servo holds vc at the target through a large inductor, so it is open at every frequency of interest.
Eservo_a servo_a 0 drive_a target 1
Lservo_a servo_a sum_a 1g

* CURRENT INJECTION COPY
Ibias_b vdd_bias ibias_b 5u
Rbias_b vdd_bias ibias_b 10meg
Cnbias_b nbias_b 0 300f
Xdut_b vdd_b 0 run 0 ibias_b nbias_b 0 sum_b drive_b opamp
Vprobe_b vc_b drive_b dc 0
Iinj_b 0 vc_b dc 0 ac 1
Cint_b vc_b sum_b 12p
Cload_b vc_b 0 300f
Rin_b vctrl sum_b 200k
Cf_b sum_b 0 0.5p
Csum_b sum_b 0 200f
Eservo_b servo_b 0 drive_b target 1
Lservo_b servo_b sum_b 1g

.control
set num_threads=1
save sum_a drive_a vc_a vc_b vprobe_a#branch vprobe_b#branch

* SUMMING NODE AGAINST VC
* sum is read with the output held at 0.4 and 1.4 V, which span the locked vc at every corner.
* The input is inverting, so the slope from vc to sum, and with it a0, is negative.
dc vtarget 0.4 1.4 1.0
let sum_low = v(sum_a)[0]
let sum_high = v(sum_a)[1]
let a0 = 1.0/(sum_high - sum_low)
let vos_mv = 1000*(sum_low - 0.4/a0)
print vos_mv a0

* LOOP GAIN
ac dec 40 1k 1g
let vx1 = v(drive_a)
let vy1 = v(vc_a)
let i1 = -i(vprobe_a)
let v2 = v(vc_b)
let i2 = -i(vprobe_b)
let det = v2*i1 - vy1*i2
let gain = (i1*v2 - vx1*i2)/det
let zout = v2/det
let zload = vy1/i1
let loop = -gain*zload/(zout + zload)
let beta = v(sum_a)/vy1
let open_mag = mag(loop/beta)
let gain_1mhz = -1
meas ac gain_1mhz find open_mag at=1e6
if gain_1mhz <= 0
  echo "model opamp: the gain at 1 MHz was not measured"
  quit 1
end
* GBW is the gain read at 1 MHz times 1 MHz, on the -20 dB/decade slope, as the integrator sees it.
let gbw_mhz = gain_1mhz
print gbw_mhz
.endc
.end
