model: R, C_F and C_int replicas from 0 to 85 C

.include benches/replica.inc

* C_int unit, read by AC and scaled by its twelve units
Vrci rci 0 dc 0 ac 1
XRI rci 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
save vrrep#branch vcrep#branch vrci#branch
let temps = vector(19)*5
let k = 0
while k < 19
  let t = temps[k]
  * reset restores the deck's source values, so the replica's 1.0 V is set after it
  reset
  alter vrrep dc = 1.0
  option temp = $&t
  op
  let r_ohm = -1.0/i(vrrep)
  set r_text = "$&r_ohm"
  ac lin 1 1meg 1meg
  let c_f = mag(i(vcrep))/(2*pi*1e6)
  let c_int = 12*mag(i(vrci))/(2*pi*1e6)
  echo "replica temp_c = $&t r_ohm = $r_text c_f = $&c_f c_int = $&c_int"
  destroy all
  let k = k + 1
end
.endc
.end
