# Power-on reset released early

The power-on reset (circuits/por.spice) charges a ramp capacitor from vdd through long PMOS devices and releases por_n when a Schmitt trigger sees the ramp cross its upper threshold. The bench (benches/por_block.sp) ramps the supply from 0 V to its corner value in 10 us and reports the supply at release and the delay after the ramp ends.

The first two sizes released before the supply was up, because the ramp followed the supply too closely. The trigger's threshold sits near an NMOS threshold while vdd is low, not at half of vdd, so a ramp of a few hundred millivolts is already enough to trip it.

| Charging device, ramp capacitor | Release at tt | Release at fast | Release at slow |
|---|---|---|---|
| 1/10 um, 0.45 pF | 8.6 us, vdd at 76 % | 7.3 us | 9.8 us |
| 0.42/20 um, 0.45 pF | 10.0 us, vdd at 90 % | 8.7 us, vdd at 77 % | 1.0 us after the ramp |
| three 0.42/20 um in series, 1 pF (kept) | 4.8 us after the ramp | 2.1 us after the ramp | 10.3 us after the ramp |

All three are schematic runs of `signoff sim signoff/monoloop.toml por_block --corner CORNER`. With the kept sizes the supply is at its final value at release at every corner, and the idle current is under 0.1 nA. The rows por_release (at least 95 % of the supply) and por_delay (at least 1 us) hold these figures at every corner.

The delay still scales with the supply's rise time, so a supply that rises much more slowly than 10 us can reach release before it is complete. No ramp other than 10 us was simulated.

Below about 0.7 V of supply the cell does not hold por_n low. In the power-up bench (benches/powerup.sp, tt) por_n follows the supply at 65 to 76 % of it up to 0.46 V while vdd is at 0.61 V, and run follows it to 0.37 V. Near 0.7 V the trigger takes hold and every output drops to 0 V until release. The kit's logic does not switch at that supply, and the bench shows the logic starting cleared, but a designer using the cell below 0.7 V must not rely on por_n there. The row powerup_run_low judges run only once the supply has passed half its final value.

This cell has since been replaced by a reset with a supply threshold of its own, because it released far below the lowest specified supply on slower ramps and did not see a brown-out (doc/notes/por-threshold.md).
