# Control logic count at reltol 3e-4 and the clk_pad edge

We looked for a circuit cause of the wrong counts that the product top gives at reltol 3e-4 (doc/notes/function-fast-count.md), in the pad driver's edge, its load and the clock tree's nets. There is none. The wrong states come from the time step control, which hardly sees the logic's nodes at 3e-4, so a single step can span the whole clock tree and both latches of a flip-flop. No change of the pad driver or of its load removes that, and circuits/output_buffer.spice and benches/pad_load.inc stay as they are.

Every run below is a scratch copy in build/work/topnum/runs/, with the extracted core as in the benches (fvc and opamp from their layouts, the other analog blocks schematic) and the logic as its routed netlist of kit cells. The function copies are benches/function.sp at 0.6 V control, stopped 4.5 us after enable, with KLU and a 0.5 ns step. CPU is the user time of one ngspice process on a shared machine, so the Newton iteration count is given too.

## The wrong count

At fast and reltol 3e-4 the count after clk_pad rising edges 1 to 8 went 0, 0, 1, 1, 1, 2, 7, 8 where it should go 0, 0, 1, 2, 3, 4, 5, 6. Here the gate still opened on edge 9 because two wrong steps cancelled, but copies with another pad driver opened it on edge 7 or 13, or not at all.

| Run | Corner | reltol | Count | Gate opens on edge | CPU (s) | Iterations |
|---|---|---|---|---|---|---|
| f_fast_3e4 | fast | 3e-4 | wrong | 9 | 172 | 44,963 |
| f_fast_1e4 | fast | 1e-4 | right | 9 | 206 | 55,629 |
| f_tt_3e4 | tt | 3e-4 | right | 9 | 230 | 59,413 |
| f_tt_1e4 | tt | 1e-4 | right | 9 | 302 | 77,893 |
| f_slow_3e4 | slow | 3e-4 | right | 9 | 192 | 59,790 |
| f_slow_1e4 | slow | 1e-4 | right | 9 | 270 | 80,034 |

The first wrong step at fast is the fall of count_0 between 3261.83 and 3262.10 ns, a 274 ps step that followed 500 ps steps, with clk_pad and every clock tree net at 0 V at both of its ends. clk_pad crosses half supply at 3262.41 ns. Inside count_0's dfrtp_1 the slave's storage node a_1108_47# fell from 1.98 to 0.17 V while both of its pass devices were off. The keeper's stack node a_1270_413#, between two series PMOS with no drain or source area in the kit netlist, went to -1.58 V and stayed there. That state is not physical. The other wrong steps fall just before a clk_pad rise or at a clk_pad fall, where a slave that should hold takes a new value.

## Why the pad edge is not the cause

We changed the pad driver's edge and load in the fast copy at 3e-4, and every variant still counted wrong.

| Pad driver (Xpad_inv2) | Load on clk_pad | clk_pad rise | Count |
|---|---|---|---|
| 3/1.5 um, as drawn | two clkbuf_2 | 44 ps (at 1e-4) | wrong from edge 4 |
| 3/1.5 um | two clkbuf_2 and 50 fF | 222 ps | wrong from edge 6, gate not open in 4.5 us |
| 1/0.5 um | two clkbuf_2 | about 200 ps, one point inside | wrong from edge 4, gate opens on edge 13 |
| 1/0.5 um | two clkbuf_2 and 50 fF | 549 ps | wrong at edge 5, gate opens on edge 7 |

The root clkbuf_2 restores the edge, so the flip-flops' clock pins see about 110 ps at fast whatever clk_pad does (clk_regs 27 ps and 63 ps, leaf 111 ps and 116 ps, for the 44 ps and 549 ps pad edges). A 549 ps pad edge moves the leaf's arrival from 186 to 228 ps after clk_pad's half-supply point at fast. That is common to launch and capture, so ctrl_slack_slow and ctrl_slack_fast would not move for register paths.

The logic alone (circuits/monoloop_ctrl.spice, fast, reltol 3e-4, 0.5 ns step, 6.67 MHz) told the rest:

- A pulse source with 50 ps edges, a pulse through a copy of the pad driver, and a PWL copy of f_fast_3e4's own clk_pad all counted right. Each has breakpoints at its edges, where ngspice cuts the step.
- A clock with no breakpoints (a behavioural source, tanh of a sine, 50 ps edges) counted wrong, on its own and through the pad driver copy. No analog block was in these runs.
- The same clock with chgtol 1e-16 counted right.
- The whole product top with the logic clocked by the PWL copy, and the analog in the same matrix, counted right at 3e-4.

## Cause

ngspice bounds each charge's truncation error by reltol times the larger of that charge and chgtol (1e-14 C). The kit netlists give no drain or source areas and no wiring, so a clock tree net holds about 5 fC and a latch node less, and the logic's charges all sit on that floor. At 1e-4 they still cut the step at each edge, but at 3e-4, with a floor three times higher, they hardly do, and the step across an edge is set by the analog's nodes. Against the loop alone (pad_load.inc in place of the logic, same fast copy), the logic added 567 time points to 15,572 at 1e-4, about 19 for each clk_pad edge, and 51 to 12,806 at 3e-4, about 2 for each edge. Between clk_pad's half-supply point and the leaf's, the steps fall as follows.

| Corner | reltol | Points from clk_pad to leaf | Delay clk_pad to leaf |
|---|---|---|---|
| fast | 1e-4 | 16 to 17 | 186 ps, constant |
| fast | 3e-4 | 0 to 7, mean 2.2 | 52 to 205 ps |
| fast | 3e-4, chgtol 1e-15 | 22 to 28 | 185 ps, constant |
| tt | 1e-4 | 16 to 18 | 229 ps, constant |
| tt | 3e-4 | 0 to 9, mean 3.7 | 71 to 262 ps |
| slow | 1e-4 | 18 to 19 | 354 ps, constant |
| slow | 3e-4 | 2 to 7, mean 4.2 | 265 to 444 ps |

When one step spans the root, the leaf and the flip-flop's own clock inverter, master and slave are solved open together and the latch lands in either state. The flip of count_0 before its edge is most likely the trace of a rejected step across the edge, because on a rejection ngspice resets only the time and the step, and starts the shorter retry's Newton iteration from the rejected solution. tt and slow counted right in these copies, but their tree is just as unresolved, so the hazard is there too. It is numerical, and a change of the pad driver only moves it.

## What the decks can use

- Keep reltol 1e-4 in the function, disable and power-up decks. It resolves the tree at every edge.
- reltol 3e-4 with chgtol 1e-15 counted right at fast (f_fast_3e4_chg15, 56,766 iterations, 251 s). With chgtol 1e-16 it also counted right (69,773 iterations, 299 s). Neither is cheaper than 1e-4.
- 3e-4 saves little even where it counts right. It took 16 to 29 % less CPU than 1e-4 in these copies, and the first phase of the disable deck at tt took 199 s against 238 s with the same three clk_out pulses. The loop alone, with pad_load.inc in place of the logic, ran the fast copy in 16.7 s at 3e-4 and 19.5 s at 1e-4, so the logic's kit cells are about nine tenths of these decks' CPU, and the tolerance is not what makes them dear.

In the first disable phase at tt (en falling at 3.5 us) both tolerances gave three clk_out pulses, rising at 3.51140, 3.62477 and 3.73682 us at 1e-4 and within 70 ps of those at 3e-4, with the shortest high pulse at 100.0 % of clk_pad's and run falling at 3.79158 us in both.
