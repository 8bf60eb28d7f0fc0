* Bench inputs with their source impedances

.param vsup={vdd} vctrl_v=0.6 enable_at=0.5u

Vdd vdd 0 {vsup}

* bench logic and loads on a supply of their own, kept out of the IP's current
Vddb vddb 0 {vsup}

* control voltage from 100 ohm
Vctrl ctrl_src 0 {vctrl_v}
Rctrl ctrl_src vctrl 100

* reference from 1 kohm
Vref ref_src 0 1.0
Rref ref_src vref 1k

* bias current with 10 Mohm output resistance
Ibias vdd ibias 5u
Rbias vdd ibias 10meg

* enable with a 1 ns edge through a kit buffer, or high from the operating point
.param run_start=0
Ven en_src 0 pwl(0 {run_start*vsup} {enable_at} {run_start*vsup} {enable_at+1n} {vsup})
Xen en_src 0 0 vddb vddb run sky130_fd_sc_hd__buf_2
