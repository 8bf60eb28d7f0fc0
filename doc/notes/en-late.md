# en_late: a way down with no clock edge

The control logic holds run after en falls until the clock gate has closed, which takes clock edges. If the core stops, no edge comes. circuits/en_late.spice gives the logic a copy of en whose fall is delayed, so that run falls without a clock edge once the delay has run (doc/notes/ctrl-sequence.md).

While en is high a small NMOS holds a ramp capacitor at vss and the charging stack is off, so the cell draws only leakage. When en falls, five long PMOS in series (0.5/20 um, gates on en) charge about 2 pF of MIM, and a Schmitt trigger and two inverters drive en_late low when the ramp crosses the trigger's threshold. When en rises the NMOS clears the ramp in a few ns.

The delay must be longer than the slowest normal disable (three synchroniser edges and the low phase that closes the gate, about four clock periods) and short enough that a stopped clock does not hold the IP up for long. The rows ask 10 to 60 us.

## Figures

en_late_block in the clean-clone CI run of c5a58d3 (schematic, the logic's clkbuf_4 input and 10 fF as load):

| Figure | tt | slow | fast |
|---|---|---|---|
| fall delay (us) | 19.5 | 35.4 | 12.5 |
| rise delay (ns) | 8.3 | 12.6 | 6.1 |
| idle current, larger of en high and en low (nA) | 0.5 | 9.7 | 73.8 |

At the core's floor (0.35, 0.22 and 0.80 MHz at tt, slow and fast, doc/notes/core-floor.md) four periods take 11.6, 18.1 and 5.0 us, inside the delay at each corner.

## Attempts

All with `signoff sim signoff/monoloop.toml en_late_block --corner CORNER`, schematic.

- Three PMOS of 0.42/20 um and 1.8 pF gave 11.6, 21.2 and 7.4 us (tt, slow, fast), short of 10 us at fast. Four of them and 2 pF gave 17.7, 32.1 and 11.3 us.
- The kit's 0.42/20 um bin has a negative Pclm at ss, which BSIM4 would reject and signoff's ngspice setup lets pass, so the devices were widened to 0.5 um. Four of those gave 9.9 us at fast, and a fifth restored 12.5 us.
