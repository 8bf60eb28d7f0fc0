Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand at the worst
corner and reported faults that they could show. The plan was fixed and no
requirement was eased. A second review of the plan added cases 15 to 18, and
case 19 was found while the loop benches were written. Cases 20 to 24 and 28 come from
the review of the first landing and from drawing the core, and cases 25 to 27
from running the block benches at the crossings of the ranges. Cases 29 to 34
cover the control logic and the power-on reset, and cases 35 and 36 the CI time
of the whole circuit with its logic. Cases 37 to 43 come from a review of the drawn
core against the kit's models, and from the more faithful extracted netlist that it led to.
Cases 44 to 52 come from a review of the control logic, the power-on reset and
the product top as a microcontroller integrates them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A PMOS V-to-I has no headroom at slow: 14 uA a tail at 7.7 MHz needs
       0.64 V across the degeneration plus 0.8 to 1.2 V of Vsg, so vc rails
       and the loop opens below lock.
     - blocks function at slow
     - The tails carry a mirrored I_top less an NMOS V-to-I on vc. vc stays
       between 0.3 V and vdd - 0.25 V.
     - core_range (vc_top_v, headroom_v) at every corner; accuracy and
       linearity at slow
   * - 2
     - The locked range was understated. The MIM edge term and the resistor's
       temperature coefficient give 1.48 to 7.7 MHz at slow and 2.5 to
       13.8 MHz at fast.
     - risks accuracy and linearity
     - The core covers 1.3 to 9.5 MHz at slow and 2.2 to 16.5 MHz at fast.
       Windows are budgeted at 13.8 MHz.
     - core_range (clamp_ratio, f_clamp_mhz) at every corner
   * - 3
     - With finite GBW, sum still carries Vctrl/(R C_int 2 pi GBW) when plate
       B opens, a 0.41 % gain error at 25 MHz that the budget and model left
       out.
     - risks accuracy at fast
     - GBW of at least 40 MHz at fast and 85 C, C_int = 12 pF, and the term
       carried in the budget and the model.
     - opamp_block (gbw_mhz) at every corner; accuracy at fast; the model
       row once the model lands
   * - 4
     - Sum does not settle in the 31 ns dump window at 13.8 MHz with 25 MHz
       of GBW.
     - risks accuracy at fast
     - The same GBW raise.
     - fvc_block (sum_end_mv) at 13.8 MHz at every corner
   * - 5
     - Plate B and sum go negative at a dump if plate A reaches vss first,
       and off NMOS switches at ff and 85 C conduct 0.2 V below ground.
     - risks accuracy and tempco
     - Plate A's phases are plate B's, delayed, and plate A's vss switch is
       slow enough that sum stays above -0.1 V.
     - fvc_block (sum_min_mv, plateb_min_mv) at every corner
   * - 6
     - A standard pfet in the vref gate sits at threshold at slow, so plate A
       ends up to 40 mV short of vref.
     - breaks supply, risks accuracy
     - The gate's PMOS is a pfet_01v8_lvt with its well on vref, at most
       5 kOhm at slow.
     - fvc_block (platea_err_mv) at every corner
   * - 7
     - An NMOS comparator with a standard PMOS mirror load cannot take inputs
       at 1.2 to 1.62 V at slow, so the FVC clock stalls.
     - blocks function at slow
     - The comparator uses lvt loads or a level shift.
     - buffer_slow (edge_ns) at every corner
   * - 8
     - Offset enters twice, through the R current and the packet, as
       Vs (1/Vctrl + 1/Vref). 2 mV of sigma gives 0.53 % at 6 MHz.
     - risks mismatch
     - Offset sigma at most 1.5 mV, about 60 um2 of gate for each input
       device.
     - opamp_offset over 30 seeds; mismatch row
   * - 9
     - clk_out is gated for the ready count, so a bench counting clk_out sees
       no edge for 26 to 170 us and the settle row cannot be read there.
     - blocks every short row
     - Figure rows count clk_pad. The ready count is 384 cycles.
     - settle and every figure bench read clk_pad; the control logic's
       bench checks the count once it lands
   * - 10
     - The CPU budget left out the logic's kit cells, about seven times the
       loop's transistors, which would take CI to about two hours.
     - breaks the 30-minute CI aim
     - Figure rows run on monoloop_analog with clk_pad loaded by the cells
       that the logic presents. Only function carries the product top.
     - CI prints its wall time
   * - 11
     - Disable can cut a pulse short or leave clk_out high.
     - blocks function
     - run comes from the control logic, whose clock gate closes in a low
       phase before run falls.
     - not built yet: covered when the control logic and its disable bench
       land
   * - 12
     - Start-up can leave the core balanced, and the hold forces vc = Vref so
       no enable reaches the ends of the vc range.
     - risks startup and settle
     - The hold charges C_T one way. vc_init is a port, and the startup bench
       drives it to vss and to vdd before a real enable.
     - startup row at every corner
   * - 13
     - Five us of settling leaves 2 % of the start error in a counted mean.
     - risks accuracy and model
     - Count over at least 20 cycles from 25 us after enable. The bench fails
       when the two halves of the window differ by more than 0.05 %.
     - every frequency bench, through benches/measure.py and its tests
   * - 14
     - The budget held a voltage coefficient term for res_high_po, whose kit
       model has none.
     - none
     - Term removed.
     - none needed
   * - 15
     - clk_out opens only after the 384-cycle count, 23 to 259 us after
       enable, so the port never shows a clock within 20 us while the settle
       row passes on clk_pad.
     - blocks the settling requirement at the port
     - Not built yet. The control logic must open clk_out after a few whole
       cycles and keep ready as the separate settled flag, or the settle row
       must count from en to the first clk_out edge.
     - listed in signoff/pending until the control logic lands
   * - 16
     - The supply and tempco benches had no stated control voltage. A 1 mV
       shift of the summing node moves f by 0.27 % at 0.6 V but 0.6 % at
       0.2 V.
     - hides a supply or drift miss at 2 MHz
     - Both benches run at 0.2 and 1.0 V, compare each control voltage with
       its own reference, and report the worst.
     - supply and tempco rows
   * - 17
     - With en tied high at power-up nothing resets the control logic, so
       ready can rise at once while the loop slews, and the analog hold is
       never applied.
     - risks function at power-up
     - Not built yet. The control logic needs a power-on reset that holds
       run low and clears the count, with a power-up bench.
     - listed in signoff/pending until the control logic lands
   * - 18
     - en falling inside the clock gate's setup window can make its latch
       release late and cut the last clk_out pulse short.
     - risks function at disable
     - Not built yet. The gate's enable must come from a flip-flop behind
       the synchroniser, and run must stay high until the gate has closed.
     - listed in signoff/pending until the control logic lands
   * - 19
     - The packet current C_F Vref f (5 uA at 10 MHz) flows from the vref pin
       through its 1 kOhm source and drops 5 mV, a 0.5 % gain error at 1.0 V
       that the accuracy budget left out.
     - risks accuracy
     - None in the circuit: the drop is outside the IP. The benches drive
       vref through 1 kOhm, so the accuracy row carries it.
     - accuracy row at every corner
   * - 20
     - At enable the op-amp's second stage woke before its first stage and
       pulled vc to about 0.24 V and sum to about -0.65 V for 0.8 us, which
       forward-biased the junctions on sum.
     - risks accuracy and start-up
     - The FVC's reset hold is released about 1.6 us after run, from a ramp
       discharged by the bias, and the op-amp's driver is diode-connected
       until then. A delay alone still left -0.36 V at fast.
     - start row (start_sum_low, at least -0.3 V) at every corner
   * - 21
     - The jitter estimate was 0.18 to 0.26 % against the 0.1 % stretch row,
       dominated by the I_top mirror chain ahead of the tails.
     - stretch row, gates nothing
     - Three attempts recorded (larger I_top with a smaller mirror ratio,
       longer mirrors, an RC filter on the tails' gate line). The filter is
       kept, 0.175 % at fast. The later V_GS/R top current (case 25) brought
       it to 0.123 % at fast, still missed.
     - jitter bench at every corner; signoff/pending (jitter_stretch)
   * - 22
     - The drawn fvc would have carried the phase generator, which is logic
       with no matching need.
     - none
     - The phase generator is its own leaf block, fvc_phases, which stays
       schematic. The drawn fvc holds the switches, C_F, R, C_int and reset.
     - fvc_block at every corner; LVS of fvc in signoff/core.toml
   * - 23
     - The first C_F drawing put 30 fF of plate A metal over plate B, a 6 %
       packet error on the extracted fvc.
     - breaks accuracy once extracted
     - One via3 pad for each unit, the plate A trunk over no m3, two bottom
       plates joined on m2. 1.6 fF remain (0.3 %).
     - fvc_block and accuracy with the extracted core at every corner
   * - 24
     - CI took about 370 CPU-minutes against 150, which would not land on a
       2-core machine.
     - breaks the CI budget
     - Three attempts recorded: coarser numerics (rejected), shorter waits
       and a lighter pad load (kept; device bypass and 22-cycle windows
       dropped), vc_init presets (not kept). Still over the budget.
     - CPU time that .ci/run prints; signoff/pending (ci_cpu_time)
   * - 25
     - At ss with low resistors and capacitors (1.62 V, 0 C) the locked
       frequency at 1.0 V control is 14.0 MHz, above the core's 12.35 MHz
       clamp, so the top 12 % of the control range does not lock.
     - blocks the top of the range at that crossing
     - I_top is now V_GS/R of an lvt device less a fixed 2 uA from ibias,
       which rises at ss, cold and with low resistors. The clamp there is
       17.9 MHz, 1.28 times the locked top, and 19.5 MHz at fast.
     - signoff sim on the crossing configuration of make crossings
       (core_range at every crossing); core_range at every corner
   * - 26
     - The dump step left on sum is 0.68 to 0.71 mV against 0.25 mV at ff on
       1.62 V and at ss with low passives, both near 13 to 14 MHz.
     - about 0.14 % of accuracy at 1.0 V
     - Mended with case 28: 0.023 mV at ff on 1.62 V and 0.12 mV at ss with
       low passives, on the extracted core.
     - signoff sim on the crossing configuration of make crossings
       (fvc_block at ff_1v62_85c and ss_rc_low)
   * - 27
     - The op-amp's GBW is 37 MHz at ff with high passives, against 40 MHz,
       because the Miller capacitor is 15 % high.
     - about 0.02 % of accuracy at 1.0 V
     - Three attempts recorded (Cc of 20.5 um, also Rz of 5 um, also an
       80 uA second stage). Each gives 42.5 MHz but leaves the dump step at
       0.41 to 0.65 mV at ff on 1.62 V, which costs more accuracy, so none
       was adopted. Still missed at 37.0 MHz.
     - signoff sim on the crossing configuration of make crossings
       (opamp_block, opamp_pm, fvc_block); signoff/pending
   * - 28
     - On the extracted core the dump step left on sum at the fast corner's
       13.1 MHz is 0.77 mV against 0.25 mV, where the schematic met it.
     - about 0.15 % of accuracy at 1.0 V
     - The extracted op-amp's fold and n1 capacitance left the dump ringing
       at about 40 MHz. The second stage now runs at 65 uA with Rz of 4.5 um,
       which gives 0.16 mV at fast and a phase margin of at least 59.7 deg.
     - fvc_block at every corner; core_pm in the core configuration
   * - 29
     - With clk_out gated until the 384-cycle ready count, the pin showed no
       clock for 23 to 259 us after enable, past the 20 us settling limit.
     - blocks the settling row at the pin
     - clk_out opens through the clock gate on edge 9 after run rises, and
       ready stays a separate flag.
     - first_clk_out row (function bench, every corner); ctrl_bench
   * - 30
     - With en tied high while vdd rises, nothing cleared monoloop_ctrl, so
       run, ready and the gate could start in any state.
     - blocks power-up with en tied high
     - A power-on reset cell (por) holds por_n low until 2 to 10 us after the
       supply ramp ends. por_n clears every flip-flop and holds run low.
     - por_release and por_delay rows (every corner); powerup bench (tt);
       ctrl_reset; ctrl_bench power-up case
   * - 31
     - en falling inside the clock gate's setup window could cut the last
       clk_out pulse.
     - cuts a clock pulse at the pin
     - The gate's enable comes from a flip-flop behind the two-stage
       synchroniser, and run falls only once the gate has latched its enable
       low, so the last pulse is whole.
     - ctrl_bench (en dropped at eight phases); disable bench (tt); fault
       ctrl_gate_before_sync
   * - 32
     - At the 20.3 MHz clamp 384 cycles last 18.9 us, under the 20 us limit,
       so ready could rise before the loop had settled.
     - ready early at fast
     - ready rises on edge 512, at least 25.2 us after run at the clamp,
       against a settling time of at most 10.4 us.
     - ctrl_bench (edge count); settle row
   * - 33
     - run cannot rise from the synchronised en, because clk_pad is held low
       while run is low, so the synchroniser never sees an edge.
     - blocks enable
     - run rises straight from en. Every other flip-flop is cleared while run
       is low, so a short pulse on en leaves no state behind.
     - ctrl_bench (short en pulses)
   * - 34
     - If clk_pad stopped while the gate was open, run would wait for the next
       falling edge of clk_pad after en falls.
     - none in normal use, because the core runs whenever run is high
     - Not changed: dropping run or the gate enable straight from en would
       bring back the cut pulse of case 31. A stop before the gate opens is
       handled, because run then follows en.
     - ctrl_bench (stopped-clock cases)
   * - 35
     - With the logic's kit cells in the function, disable and power-up
       benches and the model bench with its planted fault, a whole CI run took
       801.5 CPU-minutes and did not finish within CI's 120 minutes.
     - blocks every landing
     - Clock tree and pad load of clkbuf_2, one long inverter pair for each
       phase delay, waits after enable by corner (20, 15 and 12 us), windows
       of 28 reference cycles, KLU on the product top: 605 CPU-minutes and
       115 min on 8 cores (run of 6aea116). The sequence benches' rows were
       then put first and the model bench's loop runs beside its block runs:
       557 CPU-minutes and 94 min (run of af1d77a). Still nearly four times
       the 150 CPU-minute budget.
     - CPU and wall time that .ci/run prints; signoff/pending (ci_cpu_time);
       fvc_block at every corner and crossing for the phase delays
   * - 36
     - The run of af1d77a still took 557 CPU-minutes and 94 min, about 280 min
       on 2 cores. Every steady-state run replayed the start from enable, the
       disable deck's eight phases shared one ngspice process of 36 min, and
       make demo failed on a fresh clone (unknown subckt por).
     - blocks every later block and row
     - The accuracy, linearity, mismatch, tempco, supply and current runs and
       the model bench's loop runs start near lock: the deck steps edge by
       edge, estimates the loop's own lock from the drift of vc and moves vc
       there by charge into the summing node. Windows of 22 cycles at trtol 3
       and 0.5 ns, with two to seven times less single-period scatter. The
       disable deck runs one phase a run. make demo runs the analog loop, and a
       test loads its netlist. Clean-clone run of 01aa1ce: SIGNOFF PASS on
       both configurations, 319.8 CPU-minutes and 50.9 min, every figure
       within 0.02 % of af1d77a. The 240 CPU-minute and 40-minute aim and
       the 150 CPU-minute budget are not met.
     - accuracy and supply side by side with the old decks, and the thirds of
       the accuracy, linearity and supply windows in scratch runs
       (doc/notes/lock-preset.md, doc/notes/ci-time.md);
       tests/test_decks.py, tests/test_demo.py; CPU and wall time that
       .ci/run prints; signoff/pending (ci_cpu_time)
   * - 37
     - The input pair's fingers see different diffusion edges. The order
       AABBBBAAAABBBBAA gave side A both edge fingers, 0.29 um from an edge,
       and the dummies sat on separate islands. Magic writes no sa or sb, so
       the kit's stress model was off in every extracted run. With sa and sb
       on every finger of the old layout (tt): systematic offset 5.81 mV
       against 0.040 mV, accuracy -3.37 % at 0.2 V against the 1.5 % limit.
     - blocks accuracy at 0.2 V in silicon
     - layout/core.py writes every finger's sa and sb, layout/annotate.py puts
       them on Magic's netlist, and every bench simulates that netlist. The
       pair is drawn BAABABBA (mirror-antisymmetric, common centroid) with two
       dummies at each end of its own diffusion; the sinks in four balanced
       islands with dummies. New layout: 0.040 mV, sigma 1.30 mV, accuracy
       within 0.05 % at 0.2 V (tt).
     - tests/test_layout.py (both sides' stress terms equal);
       tests/test_annotate.py; opamp_offset and accuracy at every corner on
       the annotated netlist (doc/notes/diffusion-edge-stress.md)
   * - 38
     - With sa and sb on every finger, each current mirror's reference diode
       (a single finger 0.29 um from both edges) no longer matched its
       copies: tail current 33.4 against 39.9 uA, sinks 25.8 against
       24.0 uA a side, second stage 80.9 against 67.5 uA (tt). The pair's gm
       fell by 15 % and the offset sigma rose from 1.50 to 1.75 mV with the
       same draws.
     - raises the op-amp's offset and moves every bias in silicon
     - Every mirror finger, reference included, sits two to an island
       between dummies tied to the outer strips, so all see the same edges.
       The sinks' diode is two fingers in the places of a sink pair, and the
       second stage has fourteen load fingers (70 uA). Shorted dummies are
       merged into one instance a net, so the extra devices cost no CPU.
     - tests/test_layout.py (each reference at its copies' stress);
       opamp_offset_sigma, opamp_gain, opamp_gbw, opamp_systematic_offset and
       current rows
   * - 39
     - Magic extracts m4 over m3 through a MIM top plate as coupling that
       silicon does not have: 532 fF sum to vc and 41.7 fF n1 to cc_r. The
       active C_F units had lost their m4 plates to avoid it, and 76 um2 of
       plate B m3 between the units was open to chip-level fill.
     - C_F as drawn was not as silicon needs it; the phase margin and dump
       settling were tuned with an artefact
     - Full m4 plates with via arrays on every unit, no m4 over the gaps, a
       bottom plate for each active C_F unit, the kit's metal fill
       obstruction over the array and the switch row. annotate.py removes the
       through-plate coupling, fitted to Magic (84.31 aF/um2, 24.14 aF/um).
       C_int keeps it, because signoff takes an own netlist only with half of
       Magic's capacitance; what it moves is stated.
     - core_pm, opamp_pm, fvc_block rows; signoff/pending
       (cint_plate_coupling); doc/notes/mim-plate-coupling.md
   * - 40
     - Magic drops every fringe and sidewall capacitance under the kit's fill
       obstruction layers (plate_b to vss 5.05 against 22.12 fF), and an
       obstruction on diffusion made it lose the switch row's transistors.
     - an optimistic extraction of the charge-transfer nets
     - The benches' netlists are extracted from a copy of each cell without
       the obstruction layers (layout/extract.toml); only metals are
       obstructed. signoff judges DRC and LVS on the real GDS.
     - pex and lvs in signoff/core.toml; doc/notes/mim-plate-coupling.md
   * - 41
     - A layout slip that LVS passes: m4 across the gaps of C_F over plate B
       once gave 30 fF of plate coupling and a 5.9 % charge error, and no row
       held the extracted fvc's charge error.
     - anything under about 1.5 % would have passed every check
     - Row fvc_charge in signoff/core.toml: fvc_block.charge_err_pct within
       0.73 %, the budget's entries that act on the packet at 1.0 V (GBW term
       0.23, injection and feedthrough 0.30, sum settling 0.09, plate A 0.01,
       layout parasitics 0.10 %). A planted fault straps both rows of active
       C_F units across their gaps on m4, which LVS passes.
     - fvc_charge at every corner; tests/faults/cf_gap_strap.patch
       (doc/notes/fvc-charge-row.md)
   * - 42
     - fvc and opamp are separate cells, so sum, vc, nbias, hold, hold_b and
       the phase wires were ideal in every extracted run.
     - small loads left out
     - Estimated wire loads: sum 10 fF (monoloop_analog and the block benches
       that join fvc and opamp), vc 15 fF and nbias 30 fF in tails, hold and
       hold_b 10 fF each in fvc_phases beside its other phase lines. A joined
       core cell is not drawn.
     - every loop bench; opamp_pm and fvc_block
   * - 43
     - README and the datasheet said "interdigitated lvt input pair with end
       dummies", which was not what was drawn.
     - misleads a user
     - Both say what is drawn now.
     - README.md, doc/datasheet.in.md
   * - 44
     - The power-on reset had no supply threshold. On a 1 ms ramp from 0 V it
       released por_n at 1.13 V (tt), 1.16 V (slow) and 1.02 V (fast), and a
       dip from the supply to 1.0 V for 20 us left por_n high (por_block,
       schematic, cell of d7e8fd1).
     - the loop starts and ready can rise below the lowest specified supply;
       a brown-out does not reset the IP
     - The reset compares the supply with itself (an lvt divider to vdd/3
       against a hvt PMOS and an NMOS), with about 100 mV of hysteresis, a
       delay ramp, and a capacitive path that catches fast drops. On a 1 ms
       ramp it releases at 1.45, 1.55 and 1.27 V, each at least 170 mV above
       the lowest supply at which the loop still locks within 1 % (1.20 V or
       less, 1.30 V and 1.10 V or less, scratch supply runs, extracted core),
       falls at 1.35, 1.42 and 1.18 V, and resets on the dip at every corner.
     - por_block at every corner: por_release, por_delay, por_release_1ms*,
       por_release_100us_*, por_fall, por_hysteresis, por_chatter, por_dip,
       por_low, por_idle (doc/notes/por-threshold.md)
   * - 45
     - A stopped clock left run and clk_out high. run was held by
       gate_latched, which only follows gate_q on a falling clk edge, so with
       the core stopped high (control input at 0 V) en could not shut the IP
       down (scratch logic bench: run, clk and clk_out still 1 100 us after
       en fell).
     - en cannot turn the IP off
     - A new cell, en_late, follows en's rise within 12 ns and its fall after
       12.5 to 35 us. The logic's hold is gated by en_late, so run falls with
       no clock edge, and run low holds clk_pad and so clk_out low. The core
       no longer stops (case 49).
     - ctrl_bench cases with the core stopped high and low after 4 to 600
       edges; en_late_block rows at every corner; the vctrl_zero row of the
       sequence configuration (doc/notes/ctrl-sequence.md)
   * - 46
     - en falling in the high phase of the edge on which gate_q rises let run
       fall while gate_latched was still low, and the clk fall that the hold
       forced raced the clear of gate_q into gate_latched, which raised run
       again with en low (scratch logic bench, 0 ns hold).
     - the loop restarts for a cycle after en falls
     - gate_q holds run as well, from the edge that sets it:
       run = por_n & (en | en_late & (gate_q | gate_latched)).
     - ctrl_bench: en falling at eight phases of edges 7 to 9, hold delays of
       0 and 1 ns, 48 cases
   * - 47
     - After a drop of en for one clk period, ready = ready_q & en came back for
       about two periods before the synchroniser cleared ready_q, with no new
       count.
     - ready rises without a settled clock
     - Every drop of en clears the ready count at once, and the count restarts
       through a synchroniser of its own.
     - ctrl_bench checks every rise of ready, with drops of 0.5 to 20 periods at
       two phases and one past en_late
   * - 48
     - The reset test passed only because its inputs started unknown: with
       every input driven low from time zero it found 27 unknown outputs,
       because the RTL's clears are edge-sensitive.
     - the reset test did not test the reset
     - The clears are computed in always_comb, which runs once at time zero.
       The reset test drives its inputs from time zero and runs on the RTL and
       on the routed netlist with the kit's cell models.
     - ctrl_reset (both runs counted in one figure)
   * - 49
     - The core stopped inside the range that the integrator can reach. With
       the control input at 0 V (a control DAC at reset) the integrator drove
       vc up until I_vi exceeded I_top, the tail current fell to zero, and the
       core stopped high after 16 edges (product top, tt); core_range read
       0 MHz with vc at the supply at tt, slow and fast.
     - clk_out stuck high, and with case 45 the IP could not be shut down
     - A fixed 0.1 uA floor into the tails' diode, switched off with run, and
       a limit on the multivibrator's pull-ups that follows the clamp current,
       because below about 1.3 uA a tail at fast the pull-up carried the whole
       tail and the core stopped. The floor is 0.35, 0.22 and 0.80 MHz at tt,
       slow and fast, 0.14 to 0.30 of the 0.2 V lock (core_range, schematic).
     - core_floor and core_floor_margin at every corner; the vctrl_zero rows
       (product top, tt: clk_pad still running 10 us after en, three whole
       pulses after en falls, run low 6.8 us after it) (doc/notes/core-floor.md)
   * - 50
     - The current row left out part of the IP: the bench clocked
       monoloop_analog's load from the bench supply, so the logic, the clock
       gate, the clk_out driver and the power-on reset drew nothing from vdd.
     - the current figure was low by about 5 uA
     - The current deck runs the logic, the power-on reset and en_late from
       vdd, clocked by the loop, with clk_out into a kit clock buffer and
       50 fF. At tt that adds 5.2 uA (238.1 against 232.9 uA, scratch runs of
       this change).
     - current (the locked row's description still names only the analog
       loop's supplies)
   * - 51
     - core_range judged its lock points with a replica resistor of another
       geometry than the loop's (221.99 against 223.05 kOhm at slow), so
       core_vc_top, core_headroom and core_clamp read up to 0.5 % off.
     - small error in three core rows
     - core_range includes benches/replica.inc, the loop's own R segments and
       C_F units.
     - core_vc_top, core_headroom, core_clamp (doc/notes/core-floor.md)
   * - 52
     - Reset thresholds read as for every part: sf at 0 °C never releases at
       1.62 V; fs at 85 °C falls below the locking supply.
     - misleads a user
     - Stated for tt, slow and fast; skewed cases named.
     - README.md, doc/datasheet.in.md
