"""Write the loop benches, which differ only in their list of runs.

Run from the project root: python3 benches/make_decks.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# WINDOWS
# Runs that read a settled frequency start near lock (PRESET below) and count after a wait
# that the deck works out from the loop itself. Runs that read the start from enable
# (function, settle, startup) begin with the product's own start, vc_init on vref, and
# count after a wait: the reset hold lasts about 1.6 us, and settling to the 0.05 % of
# the window halves check takes 10 tau of the corner after it (tau about 1.8 us at slow,
# 1.3 us at tt and 1.0 us at fast). The lock gives each process corner its own supply,
# so the deck picks that wait from the corner's supply parameter.
# The window is 22 cycles of the reference frequency Vctrl/(R C_F Vref), with R and C_F
# from the run's own replicas, which holds at least 21 whole cycles. The runs that count
# such a window use trtol 3 at a step of at most 0.5 ns, which leaves under half the
# single-period scatter of the default trtol (0.017 against 0.044 % at slow and 1.0 V) for
# about 25 % more CPU a microsecond, so 22 cycles pass the halves check where 22 failed
# before at slow. A step of 1 ns scattered single periods by 0.09 % near 8 MHz
# (doc/notes/ci-time.md). The settle and startup runs read the whole start over a 10 us
# window and keep the default trtol.
WAIT_BY_CORNER = ((1.71, 20e-6), (1.89, 15e-6), (None, 12e-6))  # corner supply below, wait
WINDOW_CYCLES = 22
SETTLE_STOP = 27e-6      # settling within 1 % takes 12 us at slow, then a 10 us window
STARTUP_STOP = 30e-6
FINAL_WINDOW = 10e-6     # the settling measure's final window
STEP = "0.5n"
LOOP_TOLERANCE = """\
* trtol 3 scatters single periods about half as much as the default, so that a
* window of 22 cycles passes the halves check.
.option reltol=3e-4 trtol=3
"""
START_TOLERANCE = """\
* The start is read over a 10 us window, with the default trtol.
.option reltol=3e-4 trtol=7
"""

# The product top keeps the window that its count was checked with.
PRODUCT_WINDOW_CYCLES = 28

# PRESET
# A steady-state run starts with run high from the operating point, vc on the reference
# level and the summing node at its virtual ground. The deck then steps the transient from
# one rising clock edge to the next. A point is two groups of whole cycles of at least
# 0.3 us each, taken once the tails' gate line has settled after the last step, so the
# drift of the averaged vc between them is not lost in its noise at 13 MHz. From the first
# point it takes Kv, and at each point it estimates the loop's own lock from that drift,
# vc_lock = vc + tau dvc/dt with tau = C_int/(|Kv| C_F Vref), and moves vc there by a
# 20 ns charge into the summing node.
# The injection always starts on a rising clock edge, so the sawtooth of vc keeps its
# phase. A cycle counts only if it starts after the gate line has settled. Right after the
# start the gate line's lag can hide the drift of vc while the frequency still moves, so a
# point may end the search only if the frequency has also moved by less than PRESET_STILL
# since the last point. Once a point predicts a step under PRESET_DONE, that step is made as well, and
# the window starts after the time the loop needs to shrink the part of it that may be
# left (PRESET_KEPT) to PRESET_LEFT, and at least two tau.
# The target is the loop's lock, not the law, because a mismatch sample can lock 1 %
# away from it. An error in C_INT, a design value, only costs one more point
# (doc/notes/lock-preset.md).
C_INT = 12e-12           # the fvc's integrating capacitor
PRESET_VC = 1.0          # the reference level, on which the product ties vc_init
PRESET_FIRST = 0.3e-6    # start transient before the first counted edge
PRESET_INJECT = 20e-9
PRESET_QUIET = 0.6e-6    # three time constants of the tails' gate line filter
PRESET_GROUP = 0.3e-6    # least time of each of the two groups of cycles in a point
PRESET_DONE = 1e-3       # predicted step, as a share of the frequency
PRESET_STILL = 5e-3      # change of the frequency since the last point, with which it may end
PRESET_KEPT = 0.25       # share of the last step that the estimate may miss
PRESET_LEFT = 5e-5       # share of the frequency left at the window, a tenth of the halves check
PRESET_POINTS = 6        # estimates at most
PRESET_EDGES = 400       # rising edges at most before the window
PRESET_CEILING = 200e-6  # transient length that no run reaches


def tag(vctrl, suffix=""):
    return f"v{vctrl:.1f}".replace(".", "p") + suffix


# Each run: tag, control voltage, supply (None: the corner's), temperature
# (None: the corner's), and vc_init (None: tied to vref, or "vss"/"vdd").
BENCHES = {
    "function": {
        "title": "monoloop whole circuit from enable at 0.6 V control",
        "top": "monoloop",
        "runs": [("v0p6", 0.6, None, None, None)],
    },
    "accuracy": {
        "preset": True,
        "title": "monoloop accuracy against f = Vctrl/(R C Vref) at 0.2, 0.6 and 1.0 V",
        "runs": [(tag(v), v, None, None, None) for v in (0.2, 0.6, 1.0)],
    },
    "linearity": {
        "preset": True,
        "title": "monoloop frequency at five control points for the best-fit line",
        "runs": [(tag(v), v, None, None, None) for v in (0.2, 0.4, 0.6, 0.8, 1.0)],
    },
    "mismatch": {
        "preset": True,
        "title": "monoloop frequency at 0.6 V control for one mismatch sample",
        "runs": [("v0p6", 0.6, None, None, None)],
    },
    "tempco": {
        "preset": True,
        "title": "monoloop f R C at 0, 27 and 85 C, 0.2 and 1.0 V control",
        "runs": [(tag(v, f"_t{t}"), v, None, t, None) for v in (0.2, 1.0) for t in (0, 27, 85)],
    },
    "supply": {
        "preset": True,
        "title": "monoloop frequency at 1.62 and 1.98 V supply, 0.2 and 1.0 V control",
        "runs": [(tag(v, f"_s{s:.2f}".replace(".", "p")), v, s, None, None)
                 for v in (0.2, 1.0) for s in (1.62, 1.98)],
    },
    "settle": {
        "title": "monoloop settling from enable at 0.2 and 1.0 V control",
        "stop": SETTLE_STOP,
        "wait": SETTLE_STOP - FINAL_WINDOW,
        "runs": [("v0p2", 0.2, None, None, None),
                 ("v1p0", 1.0, None, None, None)],
    },
    "startup": {
        "title": "monoloop start-up with vc_init at vss and at vdd, 0.6 V control",
        "stop": STARTUP_STOP,
        "wait": STARTUP_STOP - FINAL_WINDOW,
        "runs": [("init_vss", 0.6, None, None, "vss"),
                 ("init_vdd", 0.6, None, None, "vdd")],
    },
    "current": {
        "preset": True,
        "title": "monoloop supply current at 1.0 V control, with the logic and the power-on reset",
        "current": True,
        "logic": True,
        "runs": [("v1p0", 1.0, None, None, None)],
    },
}

HEADER = """\
{title}

* Against reltol 1e-4, 3e-4 moved the frequency at 0.6 V by 0.004 %. 1e-3 left
* 0.46 % of numerical cycle-to-cycle scatter, which the ringing figure would read
* as ringing.
{tolerance}
.include benches/sources.inc
.include benches/replica.inc
.include benches/pad_load.inc
.include circuits/monoloop_analog.spice

* Temperature probe, so that runs.txt records the temperature each run simulated
Btemp tsense 0 V=temper

* The corner's own supply, from which the wait after enable is chosen
Vcorner corner_supply 0 {{vdd}}
"""

TOP_ANALOG = """\
Xdut vdd 0 run vctrl vref ibias vref clock monoloop_analog
Xload vddb 0 clock pad_load
"""

# The logic and the POR draw from vdd as in the product, while the loop's run comes from
# the bench, so that the lock preset still starts it from the operating point. The logic's
# own run output is left open.
TOP_LOGIC = """\
Xdut vdd 0 run vctrl vref ibias vref clock monoloop_analog

* logic, power-on reset and en_late on the IP's supply, clocked by the loop
Xpor vdd 0 por_n por
Xlate vdd 0 en_logic en_late en_late
Xctrl {ctrl} monoloop_ctrl
Cwire clock 0 50f ; wire to the logic, as in pad_load.inc

* The logic's enable is low through the operating point, so that every register
* starts from its clear, and rises at 10 ns.
Ven_logic en_logic_src 0 pwl(0 0 10n 0 11n {{vsup}})
Xen_logic en_logic_src 0 0 vddb vddb en_logic sky130_fd_sc_hd__buf_2

* customer load on clk_out: a kit clock buffer and 50 fF
Cready ready 0 50f
Xload clk_out 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4
Cload clk_out 0 50f
"""

# The logic's ports in the order of its routed netlist, which make flow writes. A port
# added to the logic needs its net in LOGIC_NETS, or the deck is not written.
def ctrl_ports():
    netlist = (HERE.parent / "circuits" / "monoloop_ctrl.spice").read_text()
    for line in netlist.splitlines():
        if line.startswith(".subckt monoloop_ctrl "):
            return tuple(line.split()[2:])
    raise SystemExit("make_decks.py: circuits/monoloop_ctrl.spice has no .subckt monoloop_ctrl line")


LOGIC_NETS = {"clk": "clock", "en": "en_logic", "en_late": "en_late", "por_n": "por_n", "run": "run_logic",
              "ready": "ready", "clk_out": "clk_out", "vdd": "vdd", "vss": "0"}

TOP_PRESET = """\
* Lock preset: run high from the operating point, vc on the reference level, and a
* source for the charge that moves vc to the lock (control section)
.param run_start=1
.ic v(xdut.vc)={vc} v(xdut.sum)=0 v(xdut.src_a)=0.3 v(xdut.src_b)=0.9
Iinj 0 xdut.sum dc 0
""".format(vc=PRESET_VC)

TOP_INIT = """\
* vc_init from 1 kohm, at a share of the supply
.param init_share=0
Vinit init_src 0 {init_share*vsup}
Rinit init_src vc_init 1k

Xdut vdd 0 run vctrl vref ibias vc_init clock monoloop_analog
Xload vddb 0 clock pad_load
"""

KLU = """\
* KLU solves the product top's matrix in about 12 % less time than the default
* sparse solver, with clk_out edges within 70 ps over 6 us (function deck, tt).
.option klu
"""

PRODUCT_TOLERANCE = """\
* Decks with the logic's kit cells keep reltol at 1e-4 with the default trtol. The
* kit cells' nodes hold a few fC, so at 3e-4 one step could span the clock tree and
* the count's flip-flops took wrong states at fast (doc/notes/function-fast-count.md,
* doc/notes/pad-edge-count.md).
.option reltol=1e-4 trtol=7

""" + KLU

TOP_PRODUCT = """\
.include circuits/monoloop.spice

* customer load on clk_out: a kit clock buffer and 50 fF
Xdut vdd 0 run vctrl vref ibias clock ready monoloop
Cready ready 0 50f
Xload clock 0 0 vddb vddb customer sky130_fd_sc_hd__clkbuf_4
Cload clock 0 50f
"""

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clock) v(vdd) v(tsense) v(corner_supply){saves}
let enable = {enable}
{tables}
let k = 0
while k < {count}
  let vc = controls[k]
  alterparam vctrl_v = $&vc
  let vs = supplies[k]
  if vs > 0
    alterparam vsup = $&vs
  end
{init}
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
{wait}
  ac lin 1 1meg 1meg
  let c_f = imag(-i(vcrep)) / (2*pi*1e6)
  set c_text = $&c_f
{transient}
{measure}\
  let position = k + 1
  set tag = $tags[$&position]
  wrdata wave_{{$tag}}.txt v(clock)
  echo "tag=$tag vctrl=$&vc vdd=$vdd_text temp=$temp_text r_ohm=$r_text c_f=$c_text enable=$&enable wait=$wait_text{record}" >> runs.txt
  destroy all
  let k = k + 1
end
.endc
.end
"""

FROM_ENABLE = """\
  let tstop = {stop}
  set tstop_text = $&tstop
  tran {step} $tstop_text"""

# Vectors made here belong to the stopped transient's plot, which destroy all removes
# at the end of the run.
LOCK_PRESET = """\
  stop when time > {first:g}
  tran {step} {ceiling:g}
  delete all
  let half = $vdd_text / 2
  let cfv = $c_text * 1.0
  let group = floor({group:g} * vc / ($r_text * $c_text)) + 1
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
          let tau = {c_int:g} / (abs(kv) * cfv)
        end
        let drift = (vc_group - va) / (middle - ma)
        let target = (va + vc_group) / 2 + tau * drift
        let delta = target - vc_group - drift * (edge - middle)
        let step = abs(delta * kv / f_group)
        let moved = abs(f_group / f_point - 1)
        let f_point = f_group
        let points = points + 1
        let have = 0
        if step < {done:g}
          if moved < {still:g}
            let done = 1
          end
        end
        if points >= {points:g}
          let done = 1
        end
        let charge = - {c_int:g} * delta / {inject:g}
        alter iinj dc = $&charge
        let inject_end = edge + {inject:g}
        stop when time > $&inject_end
        resume
        delete all
        alter iinj dc = 0
        let quiet = inject_end + {quiet:g}
      end
    end
    let tprev = edge
    let edges = edges + 1
    if edges >= {edges:g}
      let done = 1
    end
  end
  let wait = tau * ln({kept:g} * step / {left:g})
  if wait < 2 * tau
    let wait = 2 * tau
  end
  let start = inject_end + wait
  let tstop = start + {cycles} * $r_text * $c_text / vc
  set wait_text = $&start
  set tstop_text = $&tstop
  set preset_text = " points=$&points step=$&step tau=$&tau"
  stop when time > $&tstop
  resume
  delete all"""

INIT = """\
  let share = inits[k]
  alterparam init_share = $&share
"""

# clk_out must pass every clock edge of the window, so a gate that opened late or
# closed again cannot lower the figure unseen.
CLK_OUT_CHECK = """\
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
"""

CURRENT = """\
  meas tran i_vdd avg i(Vdd) from=$&from to=$tstop_text
  meas tran i_vref avg i(Vref) from=$&from to=$tstop_text
  meas tran i_vctrl avg i(Vctrl) from=$&from to=$tstop_text
  let idd_ua = -(i_vdd + i_vref + i_vctrl) * 1e6
  print idd_ua
"""


def vector(name, values):
    # one spare entry, because ngspice treats a vector of length one as a scalar
    lines = [f"let {name} = vector({len(values) + 1})"]
    lines += [f"let {name}[{index}] = {value}" for index, value in enumerate(values)]
    return "\n".join(lines)


def wait_lines(spec):
    # a string, because a vector made after op belongs to the op's plot alone
    if "wait" in spec:
        return f"  set wait_text = {spec['wait']:g}"
    lines = [f"  set wait_text = {WAIT_BY_CORNER[-1][1]:g}"]
    for below, wait in reversed(WAIT_BY_CORNER[:-1]):
        lines += [f"  if v(corner_supply) < {below:g}", f"    set wait_text = {wait:g}", "  end"]
    return "\n".join(lines)


def deck(name, spec):
    runs = spec["runs"]
    tables = [
        f"set tags = ( {' '.join(run[0] for run in runs)} )",
        vector("controls", [run[1] for run in runs]),
        vector("supplies", [run[2] or 0 for run in runs]),
        # -273 keeps the corner's own temperature
        vector("temps", [-273 if run[3] is None else run[3] for run in runs]),
    ]
    moves_init = any(run[4] for run in runs)
    if moves_init:
        shares = {"vss": 0, "vdd": 1}
        tables.append(vector("inits", [shares[run[4]] for run in runs]))
    product = spec.get("top") == "monoloop"
    logic = spec.get("logic", False)
    preset = spec.get("preset", False)
    if preset and (product or moves_init or "stop" in spec):
        raise SystemExit(f"make_decks.py: {name} cannot start near lock and from enable at once")
    if product and logic:
        raise SystemExit(f"make_decks.py: {name} holds the logic in the product top already")
    tolerance = (PRODUCT_TOLERANCE if product or logic else
                 START_TOLERANCE if "stop" in spec else LOOP_TOLERANCE)
    text = HEADER.format(title=spec["title"], tolerance=tolerance) + "\n"
    if product:
        text += TOP_PRODUCT
    elif logic:
        ports = ctrl_ports()
        unknown = [port for port in ports if port not in LOGIC_NETS]
        if unknown:
            raise SystemExit(f"make_decks.py: no net for the logic's port {', '.join(unknown)}")
        text += TOP_LOGIC.format(ctrl=" ".join(LOGIC_NETS[port] for port in ports))
    else:
        text += TOP_INIT if moves_init else TOP_ANALOG
    if preset:
        text += "\n" + TOP_PRESET
    if preset:
        transient = LOCK_PRESET.format(
            first=PRESET_FIRST, step=STEP, ceiling=PRESET_CEILING, c_int=C_INT, done=PRESET_DONE,
            points=PRESET_POINTS, group=PRESET_GROUP, inject=PRESET_INJECT, quiet=PRESET_QUIET, edges=PRESET_EDGES,
            left=PRESET_LEFT, kept=PRESET_KEPT, still=PRESET_STILL, cycles=WINDOW_CYCLES)
    else:
        stop = spec.get("stop")
        cycles = PRODUCT_WINDOW_CYCLES if product else WINDOW_CYCLES
        transient = FROM_ENABLE.format(
            step=STEP,
            stop=f"enable + {stop:g}" if stop else f"enable + $wait_text + {cycles} * $r_text * $c_text / vc")
    saves = " v(xdut.vc)" if preset else ""
    if spec.get("current"):
        saves += " i(Vdd) i(Vref) i(Vctrl)"
    if logic:
        saves += " v(clk_out)"
    measure = ""
    if spec.get("current"):
        measure = "  let from = enable + $wait_text\n" + (CLK_OUT_CHECK if logic else "") + CURRENT
    text += "\n" + CONTROL.format(
        saves=saves,
        enable=0 if preset else "0.5e-6",
        tables="\n".join(tables),
        wait="" if preset else wait_lines(spec),
        count=len(runs),
        init=INIT.rstrip("\n") if moves_init else "",
        transient=transient,
        measure=measure,
        record="$preset_text" if preset else "",
    )
    return text


def main():
    for name, spec in BENCHES.items():
        title, rest = deck(name, spec).split("\n", 1)
        text = f"{title}\n* Written by benches/make_decks.py, do not edit.\n{rest}"
        (HERE / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
