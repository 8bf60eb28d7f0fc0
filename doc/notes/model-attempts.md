# Model row attempts

The model row asks for |f_model/f_transistors - 1| of at most 0.5 % at Vctrl = 0.2, 0.6 and 1.0 V at every corner. The model runs low at every corner, so we took the transistor loop and the fvc charge deck apart cycle by cycle.

## Cause

We put zero-volt probes in series with XSB2 (the dump) and with the last R segment in scratch copies of the extracted fvc, and ran the charge deck for 120 cycles and the accuracy loop at 1.0 V, both at tt (build/work/modelfix/diag).

| Quantity per cycle (tt, 1.0 V) | Charge deck, ideal clock | Transistor loop |
|---|---|---|
| Dump charge from sum (probe) | 502.28 fC | 500.06 fC |
| R charge (probe) | 499.73 fC | 500.06 fC |
| R from probe current and voltage | 200010.7 ohm | 200010.7 ohm |
| C_int dvc | 2.44 fC, steady | 0 |
| q_cycle printed by the deck | 502.16 fC | |

- The deck's drift of vc is linear from the third microsecond on, and its printed q_cycle is within 0.12 fC of the probe. The accounting and the extracted C_int (4 % over its replica, 0.1 fC here) are not the problem.
- R of the extracted fvc equals its replica, so R drops out.
- The same fvc simply dumps 2.2 fC (0.44 %) less per cycle in the loop than in the deck.

The waveforms (build/work/modelfix/evidence/tt_ideal_clock_vs_loop.png) show why. In the loop, the core's edge that will end the dump reaches sum, vc and plate A about 3 ns before plate B opens, through nbias and the supplies shared with the multivibrator and the output buffer. sum is then at -4.8 mV instead of +1.45 mV. The deck's ideal clock has no such edge, so its Q_inj (+1.45 fC at tt, mostly the 1.6 fF plate coupling) leaves out a kick of about -2.2 fC that the loop has in every cycle.

## Fix

The charge deck (model/decks/fvc_charge.sp) is now clocked by the core itself. The multivibrator, the tails and the output buffer with the pad load run on a control source of their own, at the vc that the tuning curve gives for 1.0 V/(R C_F Vref) at the corner's temperature, and vc_init starts the op-amp there. The deck measures its period between falls of phb1. The model's equations are unchanged. Q_inj now holds the plate coupling, the switch charge and the kick, all from the one block run at the corner.

With the core's clock the deck gives 500.07 fC at tt against 500.06 fC in the loop, and the waveforms lie on top of each other (build/work/modelfix/evidence/tt_core_clock_vs_loop.png).

The bench collects the kit cells that its decks use from the decks and their includes, since the pad load now holds two clkbuf_8 cells that the old fixed list lacked (run 0 first stopped there). It also ran the block decks first and the loop transients only after the parameter file had passed its check. Since the clean-clone run of 6aea116, where the bench with the planted C_F fault was the last job of the whole run at 17 minutes, the loop transients start together with the block decks, which they do not need. The replica deck also took R at 0.6 V instead of 1.0 V, because `reset` undid the `alter` of its source. The replica R was 1/0.6 of the true value, so the temperature sweep's ratio terms were off and the charge deck's operating point came out wrong. The `alter` now follows the `reset`.

## Attempts

| Run | Q_inj (% of C_F Vref) tt / slow / fast | error at 0.2 / 0.6 / 1.0 V, tt (%) | slow (%) | fast (%) | Row |
|---|---|---|---|---|---|
| Earlier helper, old op-amp | about 0.29 at every corner | -0.439 / -0.427 / -0.416 | -0.370 / ... / -0.359 | -0.514 / -0.502 / -0.491 | missed at fast |
| 0: rerun, op-amp at 65 uA and Rz 4.5 um | fast 0.36 | | | -0.559 / -0.539 / -0.513 | missed at fast |
| 1: deck clocked by the core | | | | | bench failed: no clock window (replica R wrong by 1/0.6, so the core ran at about 6 MHz) |
| 2: as 1, replica deck fixed | -0.128 / -0.127 / -0.122 | -0.043 / -0.026 / -0.021 | -0.026 / -0.012 / -0.003 | -0.079 / -0.059 / -0.033 | met, worst 0.079 % at fast |

Runs 0 to 2 are in build/work/modelfix (base_fast, a1_CORNER, a2_CORNER), made with `signoff sim signoff/monoloop.toml model --corner CORNER --out build/work/modelfix/RUN_CORNER`.

Each corner of run 2 took 18.6 (tt), 18.8 (slow) and 19.8 (fast) CPU-minutes, and about 12 minutes on the clock with three jobs. The charge deck now carries the core and takes about 4 CPU-minutes of that.

## Planted fault

tests/faults/cf_unit_dropped.patch removes XCF8 from circuits/fvc.spice and draws its unit in layout/core.py as a dummy on vss (the upper row's bottom plate stops short of it and its plate B via goes), so DRC and LVS of the faulted fvc stay clean. The loop then dumps seven eighths of the packet.

With Q_inj taken from the full packet, as in attempt 2, the model's error_pct does not move, because the charge deck sees the fvc's own seven units and Q_inj would absorb the loss. Only the parameter check stopped the bench, and signoff counts a crash as no catch. The next section separates the terms, after which the row itself catches the fault. At tt the deck gave Q_inj at -12.14 % of C_F Vref, beyond the 2 % bound, so the bench stopped after its block runs (5.6 CPU-minutes) with:

    model bench: .../model_tt.json: 'q_inj' is -12.14 % of C_F Vref, beyond 2 %; the fvc's dump charge does not match its C_F replica

## Separate C_F plate coupling and Q_inj

Run 2 lumped three charges into Q_inj: the switches' injection and feedthrough, the 1.6 fF plate-to-plate coupling of the extracted array, and the kick of the core's edge near the end of the dump. Since Q_inj came from the drawn fvc at full packet, it also absorbed any error of C_F itself, such as the planted missing unit. Each term now comes from its own source:

- C_F of the model is the replica's eight 5.44 um units plus the plate coupling of the fvc that the bench simulates. model/bench.py sums every `C` element between plate_a and plate_b inside `.subckt fvc` of $SIGNOFF_NETLIST. A schematic fvc has none, so the term is zero and the parameter file says `c_f_plate_source: schematic`. The file holds both parts (`c_f` and `c_f_plate`), and the model adds them.
- Q_inj comes from the charge deck with no packet. Its Vref and vctrl sources are at 0 V, so plate A never moves and only Vos sits across R. The core still clocks the fvc at the corner's top locked frequency, because its edge kick belongs to what the loop sees. vc drifts by about -1.3 mV over the 8 measured cycles, which the deck's C_int dvc term accounts for. The deck's Vs is taken from vc_mid, and Ve is zero with vctrl at 0 V.
- The 2 % injection bound stays. Q_inj no longer holds C_F, so a dump charge beyond it points at a broken switch or phase, and a changed array now shows up in error_pct instead.

| Corner | C_F replica (fF) | Plate coupling (fF) | Q_inj, no packet (fC) | Q_inj (% of C_F Vref) |
|---|---|---|---|---|
| tt | 499.97 | 1.577 | -2.105 | -0.420 |
| slow | 576.58 | 1.577 | -2.162 | -0.374 |
| fast | 429.98 | 1.577 | -2.115 | -0.490 |

### Packet dependence

Run 2 measured the same deck at Vref = 1 V. Its Q_inj less the plate coupling's share, C_pp (Vref + Vs + Ve), gives what the switches and the kick took at full packet. That is 0.11 fC (tt) and 0.15 fC (slow) more negative than at zero packet, and 0.01 fC less at fast. Part of the injection or the kick therefore depends on the packet voltage, by at most 0.025 % of C_F Vref. The model now leaves that part out, and its error moves by about that much.

### Results

| Corner | error at 0.2 / 0.6 / 1.0 V (%) | Worst (%) | Run 2 worst (%) | CPU-minutes |
|---|---|---|---|---|
| tt | -0.065 / -0.048 / -0.043 | 0.065 | 0.043 | 18.7 |
| slow | -0.051 / -0.037 / -0.028 | 0.051 | 0.026 | 17.9 |
| fast | -0.076 / -0.056 / -0.030 | 0.076 | 0.079 | 19.0 |

The row is met at every corner. The runs are in build/work/modelsep (fast, tt, slow), made with `signoff sim signoff/monoloop.toml model --corner CORNER --out build/work/modelsep/CORNER`.

### Planted fault

With tests/faults/cf_unit_dropped.patch applied in a copy of the tree (build/work/modelsep/copy, after `make layout`), the tt bench ran to its end in 19.4 CPU-minutes. The no-packet Q_inj was -2.03 fC (-0.40 %), well inside the bound, and the extracted plate coupling fell to 1.40 fF. The loop with seven units ran 14.3 % faster than the model with eight:

| Vctrl (V) | f_model (MHz) | f_transistors (MHz) | error (%) |
|---|---|---|---|
| 0.2 | 2.0005 | 2.2880 | -12.567 |
| 0.6 | 5.9986 | 6.8594 | -12.549 |
| 1.0 | 9.9921 | 11.425 | -12.543 |

The bench printed error_pct = 12.57 and signoff reported the row as missed, so the fault is caught through the row and not through a crash (build/work/modelsep/fault_tt).
