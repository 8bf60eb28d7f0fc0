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
                                      └── clk_pad ──► monoloop_ctrl ──► clk_out, ready, run
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, and the whole loop runs as transistors of the kit at every corner. The fvc and opamp are drawn (`layout/core.py`) and every bench simulates them from their extracted layouts. The control logic is SystemVerilog (`rtl/monoloop_ctrl.sv`), taken through the kit's stock OpenROAD flow (`flow/`), and its routed netlist of kit cells runs in the product top's benches.

| Block | File | Contents |
|---|---|---|
| multivibrator | circuits/multivibrator.spice | lvt NMOS cross-coupled pair, 1 pF MIM C_T, NMOS diode clamps, pull-ups through a limit that follows the clamp current, start-up hold |
| tails | circuits/tails.spice | I_top as V_GS/R of an lvt device less a fixed part from ibias, less an NMOS V-to-I on vc, a fixed floor of 0.1 µA so that the core never stops (0.22 to 0.80 MHz with vc at the supply), RC filter on the tails' gate line, two matched NMOS tails |
| fvc_phases | circuits/fvc_phases.spice | FVC phase generator (non-overlapping plate B phases, lagging plate A phases, soft and finish dump), reset hold with its wake delay |
| fvc | circuits/fvc.spice | drawn: 8-unit C_F array in a dummy ring, full m4 top plates, a bottom plate for each unit and metal fill obstruction, flip switches, 200 kΩ R, 12 pF C_int array, reset switches |
| opamp | circuits/opamp.spice | drawn: lvt PMOS pair in a mirror-antisymmetric common-centroid order with two dummies at each end of its diffusion, folded into NMOS sinks in balanced islands, PMOS second stage, Miller compensation, bias master, wake switch; every mirror's reference in the same dummied islands as its copies |
| output_buffer | circuits/output_buffer.spice | lvt-loaded comparator, separate drivers for the FVC clock and the pad |
| monoloop_analog | circuits/monoloop_analog.spice | the blocks joined |
| por | circuits/por.spice | power-on reset with a supply threshold: the supply against itself (a divider to vdd/3 into a hvt PMOS and an NMOS) with 94 to 136 mV of hysteresis, a path for fast drops, a delay ramp and a Schmitt trigger; releases at 1.27 to 1.55 V on a 1 ms ramp and resets below 1.18 to 1.42 V at tt, slow and fast; at sf and 0 °C it does not release at 1.62 V |
| en_late | circuits/en_late.spice | en with its fall delayed by 12.5 to 35 µs (a PMOS-charged ramp and a Schmitt trigger), so that run can fall with no clock edge |
| monoloop_ctrl | rtl/monoloop_ctrl.sv, circuits/monoloop_ctrl.spice | enable synchroniser, clock gate (kit ICG) opening on clk_pad edge 9, ready on edge 512 of a count that every drop of en restarts, power-down with whole pulses, and a way down through en_late when the clock has stopped; the SPICE netlist is written by `make flow` |
| monoloop | circuits/monoloop.spice | product top: por, en_late, monoloop_ctrl and monoloop_analog, vc_init tied to vref |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 85 °C |
| en | input | enable, active high, CMOS levels |
| vctrl | input | 0.2 to 1.0 V, driven from at most 100 Ω |
| vref | input | 1.0 V, source impedance up to 1 kΩ |
| ibias | input | 5 µA sunk by the IP |
| clk_out | output | square wave, 2 to 10 MHz at typical; opens on the ninth clock after enable |
| ready | output | high from the 512th clock after enable with en high throughout, once the frequency has settled |

## Results

The datasheet, doc/datasheet.md, holds every row of both configurations with its limit, worst figure, corner, source and run, the ports and operating conditions, and plots of frequency against control voltage and of settling from enable. doc/make_datasheet.py writes it and its plots from the reports of a whole run. The table below is a summary.

All figures are from the whole `signoff run` of both configurations that `.ci/run` made on a clean clone of commit c5a58d3 on 2026-12-26. fvc and opamp are simulated from their extracted layouts in every bench, through the project's own netlists with each finger's sa and sb (extracted core), the other analog blocks are schematic, and the logic is its routed netlist of kit cells.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function (error from enable at 0.6 V, product top with its logic) | at most 1.5 % | 0.0484 % | fast | extracted core |
| first_clk_out (en to the first clk_out edge, own row) | at most 20 us | 3.52 us | fast | extracted core |
| accuracy (0.2, 0.6 and 1.0 V) | at most 1.5 % | 0.145 % | fast | extracted core |
| linearity (five points, % of 8 MHz) | at most 1.0 % | 0.040 % | fast | extracted core |
| mismatch (sigma at 6 MHz, 30 seeds) | at most 0.06 MHz | 0.027 MHz | tt | extracted core |
| tempco (f R C at 0 and 85 C against 27 C, 0.2 and 1.0 V control) | at most 0.5 % | 0.057 % | fast | extracted core |
| supply (1.62 against 1.98 V, 0.2 and 1.0 V control) | at most 0.5 % | 0.045 % | fast, 27 C | extracted core |
| settle (within 1 % from enable, on clk_pad) | at most 20 us | 10.0 us | slow | extracted core |
| ringing (last 10 us, peak to peak) | at most 1.0 % | 0.23 % | tt | extracted core |
| startup (vc_init at vss and at vdd) | locked | locked | every corner | extracted core |
| opamp_pm (into the fvc, tails and core) | at least 50 deg | 55.5 deg | fast | extracted core |
| core_pm (core configuration) | at least 50 deg | 55.5 deg | fast | extracted core |
| fvc_charge (charge a cycle against C_F·Vref, core configuration) | within 0.73 % | 0.553 % | fast | extracted core |
| current at 10 MHz (the loop, the logic, the power-on reset, en_late and the clk_out driver into its load) | at most 300 uA | 238 uA | tt | extracted core |
| model (against the loop at 0.2, 0.6 and 1.0 V) | at most 0.5 % | 0.067 % | fast | model against extracted core |
| ctrl_bench, ctrl_reset (Icarus) | 0 | 0 and 0 | | RTL |
| ctrl_route, ctrl_slack_slow, ctrl_slack_fast (stock flow, 5 % derate) | 0, at least 0 ns | 0, 0.412 ns, 0.134 ns | | routed |
| core_clamp (core reach over the locked top, own row) | at least 1.2 | 1.324 | slow | schematic |
| core_floor, core_floor_margin (core with vc at the supply, own rows) | at least 0.1 MHz, at most 0.5 of the 0.2 V lock | 0.221 MHz, 0.304 | slow, fast | schematic |
| start_sum_low (lowest sum after enable, own row) | at least -0.3 V | -0.136 V | slow | extracted core |
| por_release, por_delay (own rows, 10 us ramp) | at least 95 %, at least 1 us | 99.999 %, 3.01 us | slow, fast | schematic |
| por_release_1ms (own rows; the minimum is 50 mV above each corner's lowest locking supply) | at most 1.62 V; at least 1.25, 1.35, 1.15 V | 1.453, 1.553, 1.271 V (tt, slow, fast) | every corner | schematic |
| por_fall, por_hysteresis, por_dip (own rows) | at least 1.1 V, at least 50 mV, reset | 1.178 V, 93.6 mV, reset | fast | schematic |
| en_late_delay (own rows) | 10 to 60 us | 12.5 to 35.4 us | fast, slow | schematic |
| vctrl_zero (product top with the control input at 0 V, own rows) | running; 3 whole pulses; run down in at most 12 us | 2 edges in 5 us; 3 pulses, 100 %; 6.80 us | tt | extracted core |
| jitter at 10 MHz (stretch, estimate from .noise) | at most 0.1 % | 0.123 %, missed | fast | schematic |

Both configurations end SIGNOFF PASS in that run, and every planted fault is caught. The run took 63.1 min and 411.3 CPU-minutes on 8 cores, against the CI budget of 150 CPU-minutes, which stays unmet (signoff/pending, doc/notes/ci-time.md). The run of 01aa1ce, before the drawn core's stress dummies and plates, took 50.9 min and 319.8 CPU-minutes; against it the accuracy figure rose from 0.093 to 0.145 % at fast, which was not traced to one cause, and the fast-corner phase margin fell from 59.7 to 55.5 deg, because the own netlists leave out Magic's coupling through the Miller capacitor's plate (doc/notes/mim-plate-coupling.md).

The disable and power-up benches run the product top at tt. With en dropped at eight phases of clk_pad, clk_out gave exactly three more pulses each time, its shortest high pulse was 100.0 % of clk_pad's high time, and run fell after the last pulse every time. At power-up with en tied to vdd, run stayed low until por_n rose (0.001 % of vdd once vdd had passed half its value), rose 0.66 ns after por_n, and clk_out opened on edge 9, 8.20 us after the ramp ended, with ready low. The core configuration passes DRC (KLayout and Magic), LVS, core_pm and fvc_charge, and catches both planted layout faults (a C_F unit's missing via by LVS, m4 straps across the C_F gaps by fvc_charge). The op-amp's offset sigma is 1.30 mV against the 1.5 mV budget (tt, 30 samples). The jitter bench has no drawn block in it. The range crossings are in doc/notes/crossings.md.

The decks with the product top (function, disable, power-up) run at reltol 1e-4 with the KLU solver, because at 3e-4 one time step can span the logic's clock tree and a flip-flop takes a wrong state (doc/notes/function-fast-count.md, doc/notes/pad-edge-count.md). The function deck counts 28 cycles of Vctrl/(R·C_F·Vref) after a wait from enable of the reset hold and ten loop time constants of its corner (20 us at slow, 15 us at tt and 12 us at fast), and the settle and startup decks read the whole start from enable at reltol 3e-4. The accuracy, linearity, mismatch, tempco, supply and current decks, and the model bench's loop runs, read a settled frequency and start near lock instead. run is high from the operating point, and the deck steps the transient from clock edge to clock edge, estimates the loop's own lock from the drift of vc, and moves vc there by short charge pulses into the summing node. It then counts 22 cycles at reltol 3e-4 and trtol 3 (doc/notes/lock-preset.md, doc/notes/ci-time.md).

## Commands

`make demo` simulates the analog loop on transistors from enable, at the typical corner with 0.6 V control. It runs monoloop_analog with the clk_pad load, as the accuracy bench does, with every block from its schematic and without the control logic and the POR. It prints the frequency and its error against Vctrl/(R·C·Vref), and writes a plot of cycle frequency against time to build/demo/frequency.png. `make demo VCTRL=0.2` picks another control voltage in the 0.2 to 1.0 V range. It takes under two minutes of one core (103 s at 0.6 V).

`make test` runs the tests: pytest on the project's measurement code, then `signoff run` on each configuration in signoff/. CI (`.ci/run`) installs what the tests use and calls `make test`.

`make sim BENCH=accuracy CORNER=slow` runs one bench at one corner. `make decks` writes the loop benches again from benches/make_decks.py.

`make layout` draws the fvc and opamp cells into build/layout/ with layout/core.py, and `make layout-png` also writes the pictures doc/layout_fvc.png and doc/layout_opamp.png. It then extracts a copy of each cell without the fill obstruction layers with Magic (`signoff extract layout/extract.toml`), because Magic drops the fringe capacitance under them, and layout/annotate.py writes the netlists that every bench simulates (build/layout/*.pex.spice): Magic's, with each finger's sa and sb from the device table that layout/core.py writes, and without the coupling that Magic counts through the MIM top plates. The fvc keeps that coupling across C_int, because signoff takes a netlist of the project's own only when it holds at least half of Magic's capacitance (signoff/pending, cint_plate_coupling). `make test` draws them first, because both configurations read the GDS.

`make flow` runs the control logic through the stock OpenROAD flow (sky130hd, slow and fast corners with a 5 % derate) and writes its routed netlist to circuits/monoloop_ctrl.spice. The ctrl_flow bench runs the same flow in CI and fails when the committed netlist differs from the flow's result. `tb/run.sh bench` and `tb/run.sh reset` run the logic's self-checking bench and its reset test in Icarus.

`make model-params` runs the loop model's bench at the three corners into build/model/, and `make model-sweep` then sweeps the model over 41 control points and over temperature in 5 °C steps, writing doc/model_*.png and doc/notes/model-sweep.md. Both are outside CI.

`make datasheet RUN="clean-clone CI run of DATE on commit HASH"` writes doc/datasheet.md, doc/datasheet_fv.png and doc/datasheet_settle.png from build/signoff/monoloop/report.json, build/signoff/core/report.json and the loop benches' run folders of that run. It fails when a report, a row or a waveform is missing.

`make crossings` runs the shortest bench of each block at the crossings of the supply, temperature and process ranges (ss at 1.98 V and 0 °C, ff at 1.62 V and 85 °C, ss with resistors and capacitors low, ff with them high, sf and fs), outside CI. Its table is kept in doc/notes/crossings.md.

## Sign-off

The project needs the `signoff` command, which is the project's sign-off tool. It runs the benches at the typical, slow and fast corners, with a fixed-seed mismatch run where matching matters, and holds each figure to the limits locked in signoff/monoloop.limits.toml (configuration signoff/monoloop.toml, kind models). The drawn core has its own configuration, signoff/core.toml (kind analog, limits locked in signoff/core.limits.toml), which asks for zero DRC errors, an LVS match, the op-amp's phase margin on the extracted core and the extracted fvc's charge error a cycle (fvc_charge, within 0.73 %, doc/notes/fvc-charge-row.md). Both carry planted faults from tests/faults/ that must be caught. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. It lists every unmet row and every part not built yet.

Corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast (ff, 1.98 V, 85 °C, resistors and capacitors low).

## Layout of the repository

- circuits/ holds the blocks and the two top levels. circuits/monoloop_ctrl.spice is generated by flow/run.py.
- rtl/ holds the control logic, tb/ its Icarus benches, and flow/ its OpenROAD flow script and constraints.
- model/ holds the loop model and its command bench.
- layout/core.py draws the fvc and opamp cells and writes their device tables, layout/extract.toml has Magic extract the copies without fill obstruction, and layout/annotate.py turns Magic's netlists into the ones that the benches simulate.
- benches/ holds the ngspice decks and the Python that turns their waveforms into figures (measure.py, post.py). The loop decks are written by make_decks.py.
- signoff/ holds the two configurations, the locked limits and the pending list. signoff/sequence.part.toml holds the disable and power-up benches and rows, which signoff/monoloop.toml includes ahead of the locked limits so that the disable deck starts earlier. `make test` skips it as a configuration of its own.
- tests/ holds the pytest tests, and tests/faults/ the planted faults.
- doc/ holds the design review (design_review.rst) and design notes (notes/).
