monoloop supply current at 1.0 V control, with the logic and the power-on reset
* Written by benches/make_decks.py, do not edit.

* Against reltol 1e-4, 3e-4 moved the frequency at 0.6 V by 0.004 %. 1e-3 left
* 0.46 % of numerical cycle-to-cycle scatter, which the ringing figure would read
* as ringing.
* Decks with the logic's kit cells keep reltol at 1e-4 with the default trtol. The
* kit cells' nodes hold a few fC, so at 3e-4 one step could span the clock tree and
* the count's flip-flops took wrong states at fast (doc/notes/function-fast-count.md,
* doc/notes/pad-edge-count.md).
.option reltol=1e-4 trtol=7

* KLU solves the product top's matrix in about 12 % less time than the default
* sparse solver, with clk_out edges within 70 ps over 6 us (function deck, tt).
.option klu

.include benches/sources.inc
.include benches/replica.inc
.include benches/pad_load.inc
.include circuits/monoloop_analog.spice

* Temperature probe, so that runs.txt records the temperature each run simulated
Btemp tsense 0 V=temper

* The corner's own supply, from which the wait after enable is chosen
Vcorner corner_supply 0 {vdd}

Xdut vdd 0 run vctrl vref ibias vref clock monoloop_analog

* logic, power-on reset and en_late on the IP's supply, clocked by the loop
Xpor vdd 0 por_n por
Xlate vdd 0 en_logic en_late en_late
Xctrl clock en_logic en_late por_n run_logic ready clk_out vdd 0 monoloop_ctrl
Cwire clock 0 50f ; wire to the logic, as in pad_load.inc

* The logic's enable is low through the operating point, so that every register
* starts from its clear, and rises at 10 ns.
Ven_logic en_logic_src 0 pwl(0 0 10n 0 11n {vsup})
Xen_logic en_logic_src 0 0 vddb vddb en_logic sky130_fd_sc_hd__buf_2

* customer load on clk_out: a kit clock buffer and 50 fF
Cready ready 0 50f
Xload clk_out 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4
Cload clk_out 0 50f

* Lock preset: run high from the operating point, vc on the reference level, and a
* source for the charge that moves vc to the lock (control section)
.param run_start=1
.ic v(xdut.vc)=1.0 v(xdut.sum)=0 v(xdut.src_a)=0.3 v(xdut.src_b)=0.9
Iinj 0 xdut.sum dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clock) v(vdd) v(tsense) v(corner_supply) v(xdut.vc) i(Vdd) i(Vref) i(Vctrl) v(clk_out)
let enable = 0
set tags = ( v1p0 )
let controls = vector(2)
let controls[0] = 1.0
let supplies = vector(2)
let supplies[0] = 0
let temps = vector(2)
let temps[0] = -273
let k = 0
while k < 1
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

  ac lin 1 1meg 1meg
  let c_f = imag(-i(vcrep)) / (2*pi*1e6)
  set c_text = $&c_f
  stop when time > 3e-07
  tran 0.5n 0.0002
  delete all
  let half = $vdd_text / 2
  let cfv = $c_text * 1.0
  let group = floor(3e-07 * vc / ($r_text * $c_text)) + 1
  let tprev = 0
  let kv = 0
  let tau = 0
  let step = 1
  let count = 0
  let first = 0
  let have = 0
  let points = 0
  let edges = 0
  let quiet = 0
  let inject_end = 0
  let done = 0
  let fa = 0
  let va = 0
  let ma = 0
  let f_point = 1
  while done = 0
    stop when v(clock) < $&half
    resume
    delete all
    stop when v(clock) > $&half
    resume
    delete all
    let n = length(time)
    let t0 = time[n-2]
    let t1 = time[n-1]
    let y0 = v(clock)[n-2]
    let y1 = v(clock)[n-1]
    let edge = t0 + (half - y0) / (y1 - y0) * (t1 - t0)
    if tprev > quiet
      if count = 0
        let first = tprev
      end
      let count = count + 1
    else
      let count = 0
      let have = 0
    end
    if count >= group
      meas tran vc_group avg v(xdut.vc) from=$&first to=$&edge
      let f_group = count / (edge - first)
      let middle = (edge + first) / 2
      let count = 0
      if have = 0
        let fa = f_group
        let va = vc_group
        let ma = middle
        let have = 1
      else
        if points = 0
          let kv = (f_group - fa) / (vc_group - va)
          if kv > -1e6
            let kv = -20e6
          end
          let tau = 1.2e-11 / (abs(kv) * cfv)
        end
        let drift = (vc_group - va) / (middle - ma)
        let target = (va + vc_group) / 2 + tau * drift
        let delta = target - vc_group - drift * (edge - middle)
        let step = abs(delta * kv / f_group)
        let moved = abs(f_group / f_point - 1)
        let f_point = f_group
        let points = points + 1
        let have = 0
        if step < 0.001
          if moved < 0.005
            let done = 1
          end
        end
        if points >= 6
          let done = 1
        end
        let charge = - 1.2e-11 * delta / 2e-08
        alter iinj dc = $&charge
        let inject_end = edge + 2e-08
        stop when time > $&inject_end
        resume
        delete all
        alter iinj dc = 0
        let quiet = inject_end + 6e-07
      end
    end
    let tprev = edge
    let edges = edges + 1
    if edges >= 400
      let done = 1
    end
  end
  let wait = tau * ln(0.25 * step / 5e-05)
  if wait < 2 * tau
    let wait = 2 * tau
  end
  let start = inject_end + wait
  let tstop = start + 22 * $r_text * $c_text / vc
  set wait_text = $&start
  set tstop_text = $&tstop
  set preset_text = " points=$&points step=$&step tau=$&tau"
  stop when time > $&tstop
  resume
  delete all
  let from = enable + $wait_text
  let last = length(time) - 1
  let prior = last - 1
  let inside = time[1,$&last] gt from
  let out_high = v(clk_out) gt half
  let clock_high = v(clock) gt half
  let out_rises = out_high[1,$&last] * (1 - out_high[0,$&prior]) * inside
  let clock_rises = clock_high[1,$&last] * (1 - clock_high[0,$&prior]) * inside
  let out_edges = mean(out_rises) * length(out_rises)
  let clock_edges = mean(clock_rises) * length(clock_rises)
  print out_edges
  print clock_edges
  if out_edges < clock_edges - 1
    echo "ERROR: clk_out missed clock edges in the window"
    quit 1
  end
  meas tran i_vdd avg i(Vdd) from=$&from to=$tstop_text
  meas tran i_vref avg i(Vref) from=$&from to=$tstop_text
  meas tran i_vctrl avg i(Vctrl) from=$&from to=$tstop_text
  let idd_ua = -(i_vdd + i_vref + i_vctrl) * 1e6
  print idd_ua
  let position = k + 1
  set tag = $tags[$&position]
  wrdata wave_{$tag}.txt v(clock)
  echo "tag=$tag vctrl=$&vc vdd=$vdd_text temp=$temp_text r_ohm=$r_text c_f=$c_text enable=$&enable wait=$wait_text$preset_text" >> runs.txt
  destroy all
  let k = k + 1
end
.endc
.end
