# monoloop datasheet

{{generated}}

## Design

monoloop is a closed-loop relaxation VCO on SKY130 for a microcontroller's internal clock. It tunes from 2 to 10 MHz over a 0.2 to 1.0 V control input. A source-coupled multivibrator (C_T = 1 pF MIM) makes the clock. A charge-dump frequency-to-voltage converter (FVC) and a Miller integrator steer the multivibrator's tail current until the charge that the FVC takes from the summing node each cycle equals the charge that the control resistor delivers. In lock

    f = Vctrl / (R · C_F · Vref)

with R = 200 kΩ (eight 25 kΩ res_high_po segments), C_F = 0.5 pF (eight 62.5 fF cap_mim_m3_1 units in a common-centroid array) and Vref = 1.0 V, so the nominal R·C_F is 100 ns. Switching delay, supply and temperature move only the integrator output vc, across the 12 pF integrating capacitor C_int. There is no trim, so every figure is untrimmed.

The FVC and its op-amp are drawn, and every loop bench simulates them from their extracted layout. The multivibrator, tails, FVC phase generator, output buffer and power-on reset are simulated from their schematics. The control logic (monoloop_ctrl) is the kit's standard cells as placed and routed by the stock OpenROAD flow.

R and C_F follow their corners, so the locked frequency does too. We measure both on replicas of the same geometry in every loop bench, and every error figure below is taken against the law with the R and C_F of its own corner and temperature.

{{replicas}}

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, active high, CMOS levels, may be tied high (see Start and stop) |
| vctrl | input | control voltage, sets the frequency |
| vref | input | reference voltage of the FVC |
| ibias | input | bias current, sunk by the IP |
| clk_out | output | square wave, 2 to 10 MHz at typical, gated until 8 clock edges after enable |
| ready | output | high from clock edge 512 after enable until en falls |

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V | |
| Temperature | 0 | 27 | 85 | °C | |
| vctrl | 0.2 | | 1.0 | V | source impedance at most 100 Ω |
| vref | | 1.0 | | V | source impedance up to 1 kΩ |
| ibias | | 5 | | µA | sunk by the IP |
| clk_out load | | | 50 | fF | plus one sky130_fd_sc_hd__clkbuf_4, as in every bench |

The corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast (ff, 1.98 V, 85 °C, resistors and capacitors low).

## Start and stop

- A power-on reset with its own supply threshold holds run low and clears the control logic while vdd rises. It releases once the supply has passed its threshold, 1.45 V at tt, 1.55 V at slow and 1.27 V at fast on a 1 ms ramp from 0 V, and at least 1 µs after a 10 µs ramp ends. Each threshold lies at least 170 mV above the lowest supply at which the loop still locks within 1 % at that corner (por_block, schematic, in the run that the table below comes from; doc/notes/por-threshold.md). These hold at tt, slow and fast. At the skewed sf corner and 0 °C the reset does not release on a ramp to 1.62 V, so after such a ramp the IP stays in reset there whatever en does (scratch por_block runs of 0350b5d, schematic; doc/notes/por-threshold.md). At tt, slow and fast en may therefore be tied high.
- Brown-out: when the supply falls below 1.35 V (tt), 1.42 V (slow) or 1.18 V (fast), 94 to 136 mV under the release threshold, por_n falls and resets the logic and the loop, which start again from reset once the supply is back above the release threshold. A dip to 1.0 V for 20 µs resets the IP at every corner. A supply drop of 0.4 V (tt) to 0.6 V (fast) within a microsecond also resets it, even when the supply stays above the falling threshold. At the skewed fs corner and 85 °C both thresholds lie below the lowest supply at which the loop locks, so a slow sag there can leave ready high with the clock far off or stopped (scratch por_block and supply runs of 0350b5d, reset schematic, fvc and opamp extracted; doc/notes/por-threshold.md).
- When en is high, run rises and the loop starts from vc = Vref, which lies inside the locking range at every corner.
- en is synchronised to the loop clock by two flip-flops. clk_out opens through the kit's clock gate in a low phase after 8 whole clock edges, so it starts with a whole pulse.
- ready rises on clock edge 512 of a count that starts when en rises and restarts at every drop of en, however short. The count was set from the core's fast clamp of 20.3 MHz, above the 20.2 MHz of the present core, so ready never rises before the frequency is within 1 % (settle row and settling plot).
- When en falls, ready falls at once, the clock gate closes in a low phase and run falls only after the gate has closed, so the last clk_out pulse is whole.
- The core never stops: with the control input below its range (a control DAC at reset gives 0 V), the integrator drives vc to the supply and the core runs at its floor, 0.22 to 0.80 MHz over the corners (core_range, schematic, in the run that the table below comes from). en then shuts the IP down through the same sequence.
- If the clock stops all the same, en_late, a copy of en whose fall is delayed by 12.5 to 35 µs (en_late_block, schematic, in the run that the table below comes from), lets run fall with no clock edge, and run low holds the clock and clk_out low. A clock slower than about 400 kHz can let en_late fall before the gate closes, and the last clk_out pulse is then cut short.

## Performance

{{performance}}

Source says where the figure comes from: extracted means the bench simulates the drawn fvc and opamp from their extracted layout, schematic means no drawn block is in the bench, and model means the Python loop model. Corner is where the worst figure was found. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

The rows that read a settled frequency (accuracy, linearity, mismatch, tempco, supply, current and the model's loop runs) come from runs that start near lock, where the deck finds the loop's own lock by charge steps into the summing node before it counts 22 cycles. The function, settle and startup rows start from enable, and the disable, power-up and vctrl_zero rows run the product top with its logic. The current row covers the whole IP at 10 MHz: the loop, the control logic clocked by it, the power-on reset, the en_late cell and the clk_out driver into a kit clock buffer and 50 fF, all from vdd, with the currents into ibias, vref and vctrl added.

{{open}}

## Sign-off checks

{{checks}}

## Frequency against control voltage

{{fv_plot}}

## Settling from enable

{{settle_plot}}

## Layout

The drawn core is the FVC (eight C_F units in a ring of dummies, each unit with its full m4 top plate and its own bottom plate, the kit's metal fill obstruction over the array and the switch row, flip switches, R and C_int) and the integrator op-amp (an lvt input pair of eight fingers a side in a mirror-antisymmetric common-centroid order with two dummies at each end of its diffusion, sinks in four balanced islands with dummies, and every current mirror's reference drawn in the same two-finger islands as its copies). Every bench simulates the project's own extracted netlist, which gives each finger its distances to the diffusion edges and leaves out the coupling that Magic counts through the MIM top plates, except across C_int. Their DRC, LVS and extraction results are in the core column of the sign-off checks, and core_pm above is the phase margin on the extracted core.

![fvc layout](layout_fvc.png)

![opamp layout](layout_opamp.png)
