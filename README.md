# monoloop

monoloop is a closed-loop relaxation VCO on SKY130 for a microcontroller's internal clock. It tunes linearly from 2 to 10 MHz over a 0.2 to 1.0 V control input. A source-coupled multivibrator makes the clock, and a switched-capacitor frequency-to-voltage converter (FVC) with an integrator steers the multivibrator's tail current until the charge that the FVC removes from the summing node each cycle equals the charge that the control resistor delivers. In lock

    f = Vctrl / (R · C_F · Vref),   R = 200 kΩ, C_F = 0.5 pF, Vref = 1.0 V

so the frequency follows R, C_F and Vref, while switching delay, supply and temperature only move the integrator output vc.

```
 vctrl ──[R 200k]──┐                 ┌──[C_int 12p]──┐
                   ├──── sum ────────┤               │
 vref ──[C_F flip]─┘                 └──(-) opamp ───┴── vc ──► tails ──► src_a, src_b
           ▲                     vss ──(+)          I_tail = I_top − I_vi(vc)      │
           │ plate B, plate A phases                                               ▼
           └──────────── clk ◄── output_buffer ◄── drn_a, drn_b ── multivibrator (C_T 1p)
                                      │
                                      └── clk_pad ──► clk_out
```

Every block is a hand-written SPICE subcircuit in `circuits/`, and the whole loop runs as transistors of the kit at every corner. The fvc and opamp are drawn (`layout/core.py`) and every bench simulates them from their extracted layouts.

| Block | File | Contents |
|---|---|---|
| multivibrator | circuits/multivibrator.spice | lvt NMOS cross-coupled pair, 1 pF MIM C_T, NMOS diode clamps, start-up hold |
| tails | circuits/tails.spice | I_top from nbias less an NMOS V-to-I on vc, RC filter on the tails' gate line, two matched NMOS tails |
| fvc_phases | circuits/fvc_phases.spice | FVC phase generator (non-overlapping plate B phases, lagging plate A phases, soft and finish dump), reset hold with its wake delay |
| fvc | circuits/fvc.spice | drawn: 8-unit C_F array in a dummy ring, flip switches, 200 kΩ R, 12 pF C_int array, reset switches |
| opamp | circuits/opamp.spice | drawn: interdigitated lvt PMOS pair folded into NMOS sinks, PMOS second stage, Miller compensation, bias master, wake switch |
| output_buffer | circuits/output_buffer.spice | lvt-loaded comparator, separate drivers for the FVC clock and the pad |
| monoloop_analog | circuits/monoloop_analog.spice | the blocks joined |
| monoloop | circuits/monoloop.spice | product top; until the control logic lands, en drives run and clk_out is clk_pad buffered |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 85 °C |
| en | input | enable, active high, CMOS levels |
| vctrl | input | 0.2 to 1.0 V, driven from at most 100 Ω |
| vref | input | 1.0 V, source impedance up to 1 kΩ |
| ibias | input | 5 µA sunk by the IP |
| clk_out | output | square wave, 2 to 10 MHz at typical |

## Results

All figures are from the whole `signoff run` of both configurations that `.ci/run` made on a clean clone on 2026-12-24 (60 min on 8 cores, 459 CPU-minutes). fvc and opamp are simulated from their extracted layouts in every bench (extracted core); the other blocks are schematic. The model and the control logic are not built yet, so their rows have no figure.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function (error from enable at 0.6 V, product top) | at most 1.5 % | 0.033 % (0.001 % at tt) | slow | extracted core |
| accuracy (0.2, 0.6 and 1.0 V) | at most 1.5 % | 0.148 % | fast | extracted core |
| linearity (five points, % of 8 MHz) | at most 1.0 % | 0.056 % | fast | extracted core |
| mismatch (sigma at 6 MHz, 30 seeds) | at most 0.06 MHz | 0.020 MHz | tt | extracted core |
| tempco (f R C at 0 and 85 C against 27 C, 0.2 and 1.0 V control) | at most 0.5 % | 0.077 % | fast | extracted core |
| supply (1.62 against 1.98 V, 0.2 and 1.0 V control) | at most 0.5 % | 0.128 % | fast, 85 C | extracted core |
| settle (within 1 % from enable, on clk_pad) | at most 20 us | 10.4 us | slow | extracted core |
| ringing (last 10 us, peak to peak) | at most 1.0 % | 0.23 % | tt | extracted core |
| startup (vc_init at vss and at vdd) | locked | locked | every corner | extracted core |
| opamp_pm (into the fvc, tails and core) | at least 50 deg | 56.7 deg | fast | extracted core |
| core_pm (core configuration) | at least 50 deg | 56.7 deg | fast | extracted core |
| current at 10 MHz | at most 300 uA | 203 uA | tt | extracted core |
| start_sum_low (lowest sum after enable, own row) | at least -0.3 V | -0.116 V | slow | extracted core |
| jitter at 10 MHz (stretch, estimate from .noise) | at most 0.1 % | 0.175 %, missed | fast | schematic |
| model | at most 0.5 % | not built | | |
| control logic bench, reset, route and slack | 0 and 0 ns | not built | | |

The core configuration passes DRC (KLayout and Magic), LVS and core_pm, and catches its planted fault. In the models configuration every block row is met at every corner except fvc_sum_settled at fast (0.77 mV against 0.25 mV on the extracted core), which is listed in signoff/pending; that run therefore ended SIGNOFF FAIL before the row was listed. The op-amp's offset sigma is 1.28 mV against the 1.5 mV budget. The settle figure is taken on clk_pad inside the loop, and the time to clk_out's first edge is open in signoff/pending (ctrl_clk_out_settling). The jitter bench has no drawn block in it. The range crossings are in doc/notes/crossings.md.

## Commands

`make demo` simulates the whole loop at the typical corner from enable at 0.6 V control, prints the frequency and its error against Vctrl/(R·C·Vref), and writes a plot of cycle frequency against time to build/demo/frequency.png. `make demo VCTRL=0.2` picks another control voltage in the 0.2 to 1.0 V range. It takes about two minutes.

`make test` runs the tests: pytest on the project's measurement code, then `signoff run` on each configuration in signoff/. CI (`.ci/run`) installs what the tests use and calls `make test`.

`make sim BENCH=accuracy CORNER=slow` runs one bench at one corner. `make decks` writes the loop benches again from benches/make_decks.py.

`make layout` draws the fvc and opamp cells into build/layout/ with layout/core.py, and `make layout-png` also writes the pictures doc/layout_fvc.png and doc/layout_opamp.png. `make test` draws them first, because both configurations read the GDS.

`make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and process ranges (ss at 1.98 V and 0 °C, ff at 1.62 V and 85 °C, ss with resistors and capacitors low, ff with them high, sf and fs), outside CI. Its table is kept in doc/notes/crossings.md.

## Sign-off

The project needs the `signoff` command, which is the project's sign-off tool. It runs the benches at the typical, slow and fast corners, with a fixed-seed mismatch run where matching matters, and holds each figure to the limits locked in signoff/monoloop.limits.toml (configuration signoff/monoloop.toml, kind models). The drawn core has its own configuration, signoff/core.toml (kind analog, limits locked in signoff/core.limits.toml), which asks for zero DRC errors, an LVS match and the op-amp's phase margin on the extracted core. Both carry planted faults from tests/faults/ that must be caught. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. It lists every unmet row and every part not built yet.

Corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast (ff, 1.98 V, 85 °C, resistors and capacitors low).

## Layout of the repository

- circuits/ holds the blocks and the two top levels.
- layout/core.py draws the fvc and opamp cells.
- benches/ holds the ngspice decks and the Python that turns their waveforms into figures (measure.py, post.py). The loop decks are written by make_decks.py.
- signoff/ holds the two configurations, the locked limits and the pending list.
- tests/ holds the pytest tests, and tests/faults/ the planted faults.
- doc/ holds the design review (design_review.rst) and design notes (notes/).
