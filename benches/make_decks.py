"""Write the loop benches, which differ only in their list of runs.

Run from the project root: python3 benches/make_decks.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# WINDOWS
# Every run starts from enable with vc_init on vref, as in the product, and counts after a
# wait: the reset hold lasts about 1.6 us, and settling to the 0.05 % of the window halves
# check takes 10 tau of the corner after it (tau about 1.8 us at slow, 1.3 us at tt and
# 1.0 us at fast). The lock gives each process corner its own supply, so the deck picks the
# wait from the corner's supply parameter, never from a supply that a run sets itself.
# The window is 28 cycles of the reference frequency Vctrl/(R C_F Vref), with R and C_F
# from the run's own replicas. 22 cycles failed the halves check at slow, where single
# cycles scatter by 0.1 % and the halves hold only 10 cycles each.
WAIT_BY_CORNER = ((1.71, 20e-6), (1.89, 15e-6), (None, 12e-6))  # corner supply below, wait
WINDOW = "28 * $r_text * $c_text / vc"
SETTLE_STOP = 27e-6      # settling within 1 % takes 12 us at slow, then a 10 us window
STARTUP_STOP = 30e-6
FINAL_WINDOW = 10e-6     # the settling measure's final window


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
        "title": "monoloop accuracy against f = Vctrl/(R C Vref) at 0.2, 0.6 and 1.0 V",
        "runs": [(tag(v), v, None, None, None) for v in (0.2, 0.6, 1.0)],
    },
    "linearity": {
        "title": "monoloop frequency at five control points for the best-fit line",
        "runs": [(tag(v), v, None, None, None) for v in (0.2, 0.4, 0.6, 0.8, 1.0)],
    },
    "mismatch": {
        "title": "monoloop frequency at 0.6 V control for one mismatch sample",
        "runs": [("v0p6", 0.6, None, None, None)],
    },
    "tempco": {
        "title": "monoloop f R C at 0, 27 and 85 C, 0.2 and 1.0 V control",
        "runs": [(tag(v, f"_t{t}"), v, None, t, None) for v in (0.2, 1.0) for t in (0, 27, 85)],
    },
    "supply": {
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
        "title": "monoloop supply current at 1.0 V control",
        "current": True,
        "runs": [("v1p0", 1.0, None, None, None)],
    },
}

HEADER = """\
{title}

* Against reltol 1e-4, 3e-4 moved the frequency at 0.6 V by 0.004 % and left
* 0.07 % of numerical cycle-to-cycle scatter, in about 60 % of the time. 1e-3
* left 0.46 % of scatter, which the ringing figure would read as ringing. The
* time step stays at 0.5 ns: 2 ns left 1.3 % of scatter.
.option reltol=3e-4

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
* The product top carries the logic's kit cells and keeps reltol at 1e-4. At 3e-4
* the count's flip-flops took wrong states at the steep clk_pad edge at fast
* (doc/notes/function-fast-count.md).
.option reltol=1e-4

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
let enable = 0.5e-6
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
  let tstop = {stop}
  set tstop_text = $&tstop
  tran 0.5n $tstop_text
{measure}\
  let position = k + 1
  set tag = $tags[$&position]
  wrdata wave_{{$tag}}.txt v(clock)
  echo "tag=$tag vctrl=$&vc vdd=$vdd_text temp=$temp_text r_ohm=$r_text c_f=$c_text enable=$&enable wait=$wait_text" >> runs.txt
  destroy all
  let k = k + 1
end
.endc
.end
"""

INIT = """\
  let share = inits[k]
  alterparam init_share = $&share
"""

CURRENT = """\
  let from = enable + $wait_text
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
    text = HEADER.format(title=spec["title"]) + "\n"
    if product:
        if ".option reltol=3e-4\n" not in text:
            raise SystemExit("make_decks.py: the loop header has no reltol line for the product top to replace")
        text = text.replace(".option reltol=3e-4\n", PRODUCT_TOLERANCE)
    text += TOP_PRODUCT if product else TOP_INIT if moves_init else TOP_ANALOG
    stop = spec.get("stop")
    text += "\n" + CONTROL.format(
        saves=" i(Vdd) i(Vref) i(Vctrl)" if spec.get("current") else "",
        wait=wait_lines(spec),
        tables="\n".join(tables),
        count=len(runs),
        init=INIT.rstrip("\n") if moves_init else "",
        stop=f"enable + {stop:g}" if stop else f"enable + $wait_text + {WINDOW}",
        measure=CURRENT if spec.get("current") else "",
    )
    return text


def main():
    for name, spec in BENCHES.items():
        title, rest = deck(name, spec).split("\n", 1)
        text = f"{title}\n* Written by benches/make_decks.py, do not edit.\n{rest}"
        (HERE / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
