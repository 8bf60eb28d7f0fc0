# MIM plates, fill and the extracted core

Every MIM unit of the drawn core (C_F, C_int and the Miller capacitor) now has its full m4 top plate with a via3 array, as silicon needs it. Magic's sky130 tech file puts capm on a plane of its own, so it extracts m4 over m3 straight through the capm as coupling between the top and bottom plates, which the top plate shields in silicon. layout/annotate.py subtracts that coupling from Magic's netlist for every unit, from the m4 area over the unit's capm and the m4 edges inside it, which layout/core.py writes into its device table.

## Calibration

The two coefficients were fitted to Magic itself. Single units of 5.44, 10, 15 and 22.21 um on an m3 plate 0.2 um beyond capm were extracted with `signoff extract` once with a full m4 plate (inset 0.195 um) and once with a single 0.34 um pad, and the differences were fitted over plate area and edge length.

| Unit | Full plate | Pad | Difference | Fit residual |
|---|---|---|---|---|
| 5.44 um | 2674 aF | 93 aF | 2582 aF | -0.52 % |
| 10 um | 8772 aF | 98 aF | 8673 aF | +0.02 % |
| 15 um | 19474 aF | 101 aF | 19373 aF | +0.04 % |
| 22.21 um | 42304 aF | 101 aF | 42203 aF | -0.01 % |

The fit gives 84.31 aF/um2 and 24.14 aF/um. The edge term is far below the tech file's 70.52 aF/um because the m3 ends 0.395 um beyond the m4 edge. In arrays Magic counts somewhat more fringe a unit (2950 against 2582 aF for a 5.44 um unit in a 2 x 4 array), so the subtraction leaves a little of it in place.

## C_F

A first cut with full plates kept the rows' shared m3 bottom plates, and 3.27 fF of plate A to plate B coupling (0.65 % of C_F) was left after the subtraction, mostly the plates' edges over the m3 in the gaps. Each active unit now has a bottom plate of its own, 0.2 um round its capm, joined by straps where the plate B vias land, and 1.57 fF is left (22.71 fF in Magic's netlist). The old layout, whose active units had only a via pad, had 1.58 fF. Whether the rest is wiring that silicon has or the MIM device's own edge counted a second time is not known.

The kit's metal fill obstruction (62/24, 105/52, 107/24, 112/4 and 117/4) now covers the C_F array and the switch row, so chip-level fill cannot couple the plates. Magic reads these layers as obstructions and drops every fringe and sidewall capacitance under them: in the fvc, plate_b to vss fell from 22.12 to 5.05 fF and plate_a to plate_b from 24.41 to 17.28 fF. The netlists for the benches are therefore extracted from a copy of each cell without those layers (build/layout/bare, layout/extract.toml). signoff still judges DRC, LVS and its capacitance floor on the real GDS. An obstruction on diffusion and poly (22/24, 33/24) made Magic lose every transistor of the switch row, so only the metals are obstructed.

## C_int and the Miller capacitor

The Miller capacitor's coupling falls from 41.72 to 0.26 fF. C_int keeps Magic's 532 fF (4.4 % of C_int), because signoff takes a netlist of the project's own only when it holds at least half of Magic's wiring capacitance, and that coupling is most of the fvc's (192 of 676 fF would be left without it). This stands in signoff/pending as cint_plate_coupling.

To see what it moves, the fast-corner decks of opamp_pm and fvc_block were run by hand with ngspice and signoff's start-up file, once with the fvc as the benches simulate it and once with the C_int coupling removed too (scratch runs, extracted core):

| Figure at fast | C_int coupling kept | Removed |
|---|---|---|
| opamp_pm.pm_deg | 55.52 deg | 55.67 deg |
| fvc_block.sum_settle_mv | 0.150 mV | 0.158 mV |
| fvc_block.charge_err_pct | 0.555 % | 0.593 % |

The loop's time constant C_int/(Kv C_F Vref) is 4.4 % longer in every extracted run than in silicon, which makes the settle figure slightly pessimistic.
