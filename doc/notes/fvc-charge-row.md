# Charge error row on the extracted fvc

The row fvc_charge in signoff/core.toml judges fvc_block.charge_err_pct, the charge taken from sum each cycle against C_F·Vref. The bench clocks the fvc at the corner's top locked frequency with vctrl at 1.0 V, and simulates the fvc and the opamp from the project's own extracted netlists (make layout). The row must hold within ±0.73 % at every corner, the sum of the accuracy budget's entries that act on the packet at 1.0 V:

| Budget entry | At 1.0 V |
|---|---|
| GBW term (sum not back at 0 V when plate B opens) | 0.23 % |
| charge injection and clock feedthrough | 0.30 % |
| sum not settled by the end of φ2 | 0.09 % |
| plate A short of vref at the end of φ1 | 0.01 % |
| layout parasitics | 0.10 % |
| Total | 0.73 % |

A first cut of the row left the GBW term out and held ±0.50 %. The figure does hold that term: plate B leaves sum at sum_end, so each packet is C_F·(Vref + sum_end), and sum_end/Vref is 0.13 to 0.19 % over the corners. With ±0.50 % the layout as drawn missed the row at fast.

## Figures

`signoff sim signoff/core.toml fvc_block --corner tt,slow,fast -j 3`, extracted fvc and opamp:

| Figure | tt | slow | fast |
|---|---|---|---|
| fclk_mhz | 10.00 | 7.776 | 13.10 |
| charge_err_pct | 0.432 | 0.389 | 0.553 |
| sum_end_mv | 1.398 | 1.296 | 1.878 |
| sum_settle_mv | 0.029 | 0.074 | 0.151 |
| sum_min_mv | -54.3 | -41.5 | -61.3 |
| plateb_min_mv | -71.8 | -57.2 | -79.2 |
| platea_err_mv | 0.0008 | 0.0010 | 0.0004 |
| platea_res_mv | 0.005 | 0.019 | 0.278 |
| gap_min_ns / gap_max_ns | 1.524 / 1.525 | 2.141 / 2.143 | 1.272 / 1.273 |
| window_pct | 48.42 | 48.29 | 48.28 |

The figure splits almost wholly into the GBW term and the plate coupling left in the own netlist (1.57 fF of plate A to plate B, doc/notes/mim-plate-coupling.md):

| Corner | charge_err_pct | sum_end/Vref | 1.57 fF / C_F | Rest |
|---|---|---|---|---|
| tt | 0.432 | 0.140 | 0.313 | -0.021 |
| slow | 0.389 | 0.130 | 0.272 | -0.013 |
| fast | 0.553 | 0.188 | 0.364 | +0.001 |

So injection, feedthrough and settling nearly cancel, while the plate coupling is about three times its 0.10 % line. The row keeps 0.18 % of margin at fast.

signoff/core.toml runs at reltol 1e-4, as signoff/monoloop.toml does. At the default reltol the fast figure read 0.515 %, against 0.553 % at 1e-4 and 0.554 % at 1e-5. tt and slow moved by less than 0.004 %, and opamp_pm did not move.

## Planted slip

tests/faults/cf_gap_strap.patch draws m4 straps across the three gaps of each row of active C_F units, as tall as the units' m4 plates, so that each row's top plates are joined the short way. The straps lie over the 0.2 um of bottom plate round each capm and over the m3 strap that joins the row's bottom plates. Connectivity is unchanged, and DRC and LVS both pass. Plate A to plate B in the own netlist rises from 1.57 to 5.04 fF.

Both runs below were made in copies of the tree (`patch -p1`, `make layout`, then the command above):

| Corner | Clean | Strapped | Shift | 3.48 fF / C_F |
|---|---|---|---|---|
| tt | 0.432 | 1.099 | +0.667 | 0.695 |
| slow | 0.389 | 0.969 | +0.581 | 0.603 |
| fast | 0.553 | 1.326 | +0.773 | 0.808 |

The strapped figure lies beyond the 0.73 % limit at every corner, by 0.24 % at slow to 0.60 % at fast. In the fvc's netlist only plate A to plate B changes, apart from 0.36 fF more from plate A to vss. The shift is 0.96 of the added coupling over C_F at every corner. The bench reads most of the excess charge as the drift of vc through its C_int replica, and the extracted C_int is 4.4 % larger than the replica, which is about the missing 4 %. Straps on one row only would add about half the coupling, which by the same ratio leaves slow inside the limit (about 0.68 %), so the patch straps both rows.

## Other layout faults

- tests/faults/cf_unit_missing_via.patch: the top row's right-hand unit loses its m4 stub to the plate A trunk, so its top plate floats. LVS fails (a third MIM class and an extra net).
- tests/faults/cf_unit_dropped.patch (monoloop.toml, spec:model): XCF8 leaves the schematic and its unit is drawn as a dummy on vss. DRC and LVS stay clean. fvc_block reads -11.60 % at tt, because the bench's C_F replica keeps eight units, so this row catches it as well.
