# Control logic: stopped clock, opening race, ready and reset

monoloop_ctrl now holds run with

    run = por_n & (en | en_late & (gate_q | gate_latched))

The gate path (en_meta, en_sync, gate_q) is cleared while run is low, as before. gate_latched, the ICG enable as the gate holds it, is cleared while por_n or en_late is low. The ready count has its own synchroniser (steady_meta, steady), and it and ready_q are cleared while por_n or en is low. en_late is a new input. It comes from an analog cell outside the logic that follows en's rise within tens of ns and its fall after 10 to 60 us.

| Port | Direction | Description |
|---|---|---|
| clk | input | loop clock (clk_pad) |
| en | input | enable |
| en_late | input | en with its fall delayed by 10 to 60 us |
| por_n | input | power-on reset |
| run | output | analog enable |
| ready | output | count done with en high throughout |
| clk_out | output | gated clock |
| vdd, vss | supply | |

The port order of the subcircuit in circuits/monoloop_ctrl.spice is `clk en en_late por_n run ready clk_out vdd vss`. en_late sees one sky130_fd_sc_hd__clkbuf_4 input, the port buffer the flow places on every input.

## Normal operation

With a running clock the sequence is the same as before. When en falls, ready falls at once, clk_out gives exactly three more whole pulses, the gate closes in a low phase and run falls in that low phase. run falls within four clk periods of en, which is 3.1 us at the slowest clock of 1.3 MHz, so en_late is still high and plays no part. If en falls before the edge that sets gate_q (edge 8), run falls straight from en, as it did.

## How the cases were shown

Cases 1 to 3 were shown in a scratch bench on the RTL of d7e8fd1, with the loop clock modelled as an oscillator gated by run (clk = osc & run) that starts 200 ns after run rises and runs at 22.0 ns high and 27.26 ns low. Case 4 was shown with the reset test of d7e8fd1. The new bench was then run on the logic after each fix, with en_late as an unused port on the first.

| Logic | failures |
|---|---|
| d7e8fd1, en_late unused | 58 |
| en_late in the hold, gate_latched cleared by en_late (case 1) | 22 |
| gate_q in the hold as well (case 2) | 4 |
| ready count cleared by every drop of en (case 3, this change) | 0 |

## Case 1: stopped clock

**Shown.** en high, the oscillator stopped high after 20 edges, en dropped 100 ns later. 100 us after en fell the bench printed `run 1 clk 1 clk_out 1`.

**Cause.** run was held by gate_latched, which only follows gate_q on a falling clk edge. A clock stopped with gate_latched high never lets run fall, and a clock stopped high leaves clk_out high as well.

**Fix.** The hold is gated by en_late, so run falls with no clock edge once en_late falls. The loop then forces clk low, which ends clk_out's pulse. gate_latched is cleared while en_late is low, because a clock stopped low gives no edge to clear it, and a stale gate_latched would hold run after the next short enable.

**Bench cases.** The core stops high and low after 4, 7, 8, 30 and 600 edges with en high, and once after never starting, all at hold delays of 0 and 1 ns. Before edge 8 run must fall at once. From edge 8 on it must still be high 1 ns before en_late falls and low 0.1 ns after, and clk and clk_out must be low once the hold has acted. The clock must not run again while run is low. Two more cases stop the core 1 edge (high) and 2 edges (low) after en fell, with en_late at 60 us. A pulse stretched by a core stopped high is allowed, and every other clk_out pulse must be a whole clk high phase. The normal disable cases check that en_late is still high when run falls.

## Case 2: run race at the gate's opening edge

**Shown.** With the hold acting in the same time step as run (0 ns), en fell 0.25 of a period plus 0.3 ns after edge 8. The bench printed `558.93 ns run = 0 (en 0)`, `558.93 ns run = 1 (en 0)` and `780.93 ns run = 0 (en 0)`, so run rose again with en low and the core restarted for one cycle. With a 1 ns hold, run fell once and stayed low.

**Cause.** gate_q rises on edge 8 and gate_latched only on the following fall of clk. en falling in that high phase let run fall, and the clk fall that the hold then forced raced the clear of gate_q into gate_latched. When clk won, gate_latched took 1 and raised run.

**Fix.** gate_q holds run as well, from the edge that sets it. en falling anywhere after edge 8 then gives the normal sequence of three pulses. run also clears gate_q, which Yosys reports as a logic loop. run only falls with gate_q already low, unless por_n or en_late forces it, and then the clear agrees with it.

**Bench cases.** From a fresh start, en falls at eight phases (0.3 ns past each eighth of the period) of edges 7, 8 and 9, at hold delays of 0 and 1 ns, which is 48 cases. Edge 7 must give no clk_out pulse and edges 8 and 9 exactly three. The monitors fail any rise of run while en is low and any clk_out pulse shorter than the clk high time. With a 1 ns hold the logic of d7e8fd1 stopped cleanly with no pulse in the high phase of edge 8. It fails those four cases only because the bench expects the three pulses of the new hold.

## Case 3: ready after a short drop of en

**Shown.** ready rose on edge 512. en fell 5 ns after edge 513 and came back one period later. The bench printed ready falling on edge 513, rising again on edge 514 and falling on edge 516, with no new count.

**Cause.** ready was ready_q & en, and ready_q was cleared only by the synchroniser two edges later. A drop of half a period between two edges is never seen by the synchroniser at all.

**Fix.** The ready count and ready_q are cleared at once by every drop of en, and the count restarts through a synchroniser of its own (steady_meta and steady, with the clear released asynchronously and the data tied high). The gate path keeps its synchroniser, so the gate closes as before. gate_q now stays set until en_sync falls, because a drop too short for the synchroniser still clears the count.

**Bench cases.** Every rise of ready must come on edge 512 counted from the last rise of en, with en and por_n high. Once ready is high, en drops for 0.5, 1, 2, 3 and 20 periods, each at phases 1/8 and 5/8, and once for 12 us, past en_late. One more drop of one period comes on edge 100 of the count. ready must fall at once each time.

## Case 4: reset held from time zero

**Shown.** The reset test of d7e8fd1 with every input declared low from time zero printed `unknown_outputs = 27`. The new reset test on that RTL gives 38. The same test on the routed netlist of d7e8fd1, run with the kit's cell models, gives 0.

**Cause.** The registers' clears are edge-sensitive in RTL. The old test passed only because its inputs started unknown, and the change of run from unknown to low fired the clears. A level held low from time zero makes no edge. The kit's flip-flops clear on the level of RESET_B, so the silicon and the routed netlist were cleared, and only the RTL simulation was not.

**Fix.** run and the two other clears are computed in always_comb, which the simulator runs once at time zero after the registers wait on their clears, so a level held from time zero reaches them as an edge. The logic is unchanged by this.

**Bench cases.** tb/monoloop_ctrl_reset.sv drives every input from time zero. It checks the outputs with por_n low, after release with en high and a running clock, after a second reset with the gate open, and after release with en low and a fresh enable. tb/run.sh runs it on the RTL and on circuits/monoloop_ctrl.spice, written as Verilog by tb/spice_to_verilog.py and run with the kit's models from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog (FUNCTIONAL, a 1 ns unit delay). unknown_outputs is the sum of both runs, and a missing netlist or model fails the run. Both give 0. In a scratch copy whose ready_q had its RESET_B tied high, the cell run counted 64 unknown outputs.

## Results

| Check | Result |
|---|---|
| `tb/run.sh bench` | failures = 0 |
| `tb/run.sh reset` | unknown_outputs = 0 (RTL 0, kit cells 0) |
| `signoff sim signoff/monoloop.toml ctrl_flow` | violations 0, slack 0.412 ns at slow and 0.134 ns at fast (both hold), setup 5.085 and 7.088 ns |
| cells in circuits/monoloop_ctrl.spice | 74 (79 before) |
| tests/faults/ctrl_gate_before_sync.patch in a copy of the tree | applies, failures = 86 |

The slack was 0.690 and 0.171 ns before.

## Limits

- en falling within a flip-flop's clk-to-Q of edge 8 still races the rise of gate_q against its clear by run. Either outcome is clean once it settles: run stays high for the normal three pulses, or it falls at once with no pulse. The RTL bench drops en 0.3 ns after the edge with zero delays and sees only the first. A scratch run of the whole bench on the routed netlist with unit delays, without the two checks that read the ICG model's internal nodes, took the second at phase 0 of edge 8 (hold 0 and 1 ns). It counted 2 failures, both for the pulse count alone, with no rise of run and no runt. That run is not part of ctrl_bench.
- While the two outcomes resolve, run can show a glitch of about a gate delay, which the loop's hold would see. No simulation here has the analog hold's response to it.
- A clock slower than four periods in 10 us (about 400 kHz) lets en_late fall before the gate closes, and the forced clk fall then cuts the last clk_out pulse short. The bench's slowest clock is 1.3 MHz, the bottom of the core's range at slow.
- The product top, the en_late cell and the whole-circuit benches were not run with this logic.
