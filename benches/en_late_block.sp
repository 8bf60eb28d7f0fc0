en_late_block: en delayed on its fall, with the control logic's input as load

* SUPPLY
* The buffers sit on a supply of their own, kept out of the cell's current.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* INPUT
* en from a kit buffer, high from the start, low at 5 us and high again at 80 us
Ven en_src 0 pwl(0 {vdd} 5u {vdd} 5.02u 0 80u 0 80.02u {vdd})
Xen en_src 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut vdd 0 en en_late en_late

* LOAD
* The logic's en_late input (the clkbuf_4 that the flow puts on every port) and its wire
Xload en_late 0 0 vddb vddb logic_in sky130_fd_sc_hd__clkbuf_4
Cw en_late 0 10f

.control
set num_threads=1
save vdd en en_late vdd#branch xdut.ramp
tran 5n 90u 0 20n

let half = 0.5 * v(vdd)[0]
let failed = 0

* FALL DELAY
let t_fall = -1
meas tran t_fall when v(en_late)=$&half fall=1
if t_fall < 0
  echo "en_late_block: en_late never fell"
  quit 1
end
let t_en_fall = -1
meas tran t_en_fall when v(en)=$&half fall=1
if t_en_fall < 0
  let failed = failed + 1
end
let fall_delay_us = 1e6 * (t_fall - t_en_fall)

* RISE DELAY
let t_rise = -1
meas tran t_rise when v(en_late)=$&half rise=1
let t_en_rise = -1
meas tran t_en_rise when v(en)=$&half rise=1
if t_rise < 0
  let failed = failed + 1
end
if t_en_rise < 0
  let failed = failed + 1
end
let rise_delay_ns = 1e9 * (t_rise - t_en_rise)

* ONE FALL ONLY
* en_late rising again while en is low would be chatter at the trigger's threshold.
let t_after = t_fall + 100n
let late_max = -1
meas tran late_max max v(en_late) from=$&t_after to=79.9u
if late_max < 0
  let failed = failed + 1
end
let chatter = 0
if late_max > half
  let chatter = 1
end

* IDLE CURRENT
* With en high the ramp is held at vss and the stack is off; with en low the ramp sits at vdd.
let i_high = 1
meas tran i_high avg vdd#branch from=3u to=4.9u
let i_low = 1
meas tran i_low avg vdd#branch from=70u to=79u
if i_high > 0
  let failed = failed + 1
end
if i_low > 0
  let failed = failed + 1
end
let idle_high_na = -1e9 * i_high
let idle_low_na = -1e9 * i_low
let idle_na = idle_high_na
if idle_low_na > idle_na
  let idle_na = idle_low_na
end

if failed > 0
  echo "en_late_block: $&failed measurements failed"
  quit 1
end
print fall_delay_us rise_delay_ns chatter idle_high_na idle_low_na idle_na
.endc
.end
