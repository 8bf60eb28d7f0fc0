# Model sweeps

The loop model was swept over the full control range (41 points from 0.2 to 1.0 V) and over temperature (0 to 85 C in 5 C steps) at each process corner. The op-amp, charge and tuning parameters stay at the values of the corner's own block runs, and R, C_F and C_int follow their replicas, which the model bench runs at every temperature of the sweep. The figures come from the model, not from the transistors.

Only R, C_F and C_int follow temperature here, so the drift figures hold the ratio terms (source resistance, injected charge and GBW term against R and C) and say nothing about the op-amp or the switches over temperature. The tempco bench covers those on transistors.

Made by:

    python3 model/sweep.py build/model_sweep

| Corner | Parameters | Source |
|---|---|---|
| tt | build/model_sweep/model_tt.json | extracted |
| slow | build/model_sweep/model_slow.json | extracted |
| fast | build/model_sweep/model_fast.json | extracted |

## Linearity

| Corner | Error against the law, least (%) | greatest (%) | Nonlinearity (% of 8 MHz) |
|---|---|---|---|
| tt | -0.099 | 0.003 | 0.0190 |
| slow | -0.079 | 0.009 | 0.0130 |
| fast | -0.131 | -0.013 | 0.0314 |

## Temperature

| Corner | Vctrl (V) | Drift at 0 C (%) | Drift at 85 C (%) | Worst over 0 to 85 C (%) |
|---|---|---|---|---|
| tt | 0.2 | -0.0010 | 0.0026 | 0.0026 |
| tt | 0.6 | -0.0018 | 0.0044 | 0.0044 |
| tt | 1.0 | -0.0025 | 0.0063 | 0.0063 |
| slow | 0.2 | -0.0009 | 0.0023 | 0.0023 |
| slow | 0.6 | -0.0016 | 0.0039 | 0.0039 |
| slow | 1.0 | -0.0022 | 0.0055 | 0.0055 |
| fast | 0.2 | -0.0012 | 0.0031 | 0.0031 |
| fast | 0.6 | -0.0022 | 0.0056 | 0.0056 |
| fast | 1.0 | -0.0032 | 0.0080 | 0.0080 |

Plots: doc/model_linearity.png and doc/model_temperature.png.
