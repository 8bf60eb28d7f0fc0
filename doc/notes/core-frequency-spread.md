# Core frequency spread over the corners

The multivibrator's frequency per uA of tail current differs by about 1.8 times between fast and slow. The swing on C_T is set by the clamp drop (0.55 to 0.7 V over the corners) and by the pair's switching point, and both move with process and temperature. PMOS diode clamps, lvt PMOS clamps, grounded-well NMOS clamps, resistor loads and wider pull-ups were tried, and none gave less than 1.7 times.

With I_top a fixed multiple of ibias, holding the slow corner's reach at 9.9 MHz puts the clamp at 20.3 MHz at fast. The poly degeneration's own spread then gives |Kv| of 13 MHz/V at slow and 26 MHz/V at fast, outside the 15 to 25 MHz/V design target. Neither is a row, and the loop still locks at every corner (core_range, schematic). The faster loop at fast has G = 1/(tau f) of about 0.42 at its lowest frequency, under the 0.45 bound.

The ready count of the control logic was set from the measured 20.3 MHz clamp, where 384 cycles last only 18.9 us.

Since I_top became V_GS/R of an lvt device less a fixed 2 uA (doc/notes/core-range-crossing.md), the top current rises at ss and falls at ff. core_range then gives |Kv| of 13.2 MHz/V at slow and 24.4 MHz/V at fast and a clamp of 19.5 MHz at fast. |Kv| at slow is still below the 15 MHz/V target and the clamp above 16.5 MHz, so this stays open (signoff/pending, core_kv_spread). A lower clamp only lengthens the ready count's time.
