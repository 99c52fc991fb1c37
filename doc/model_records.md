# Block-LO model records

Written by doc/plots/model_records.py (2026-12-25), the last step of `make model-records`, from the model bench's runs at tt, ss and ff (extracted core). Every figure is the model's, from the time solution of equation 11 with each corner's own g(V_G), gate waveform, R_L and C_L; none is a transistor run.

| Corner | LO (MHz) | IF (MHz) | r_on at VDD (ohm) | R_L (ohm) | C_L (pF) | V_MCM (V) |
|---|---|---|---|---|---|---|
| tt | 918.51 | 10.00 | 23.27 | 144.2 | 10.13 | 0.252 |
| ss | 917.34 | 10.00 | 26.69 | 159.5 | 11.39 | 0.224 |
| ff | 911.37 | 10.00 | 22.31 | 127.2 | 8.95 | 0.256 |

## Against RF frequency

The LO follows the RF 10 MHz below it; the gate edges and dead time are kept as measured and the plateaus stretched, so that the drivers' own edges are what changes with frequency. The 22 pF coupling capacitors are outside the model.

| RF (MHz) | GT tt (dB) | GT ss (dB) | GT ff (dB) | S11 tt (dB) | S11 ss (dB) | S11 ff (dB) |
|---|---|---|---|---|---|---|
| 850 | -5.27 | -5.41 | -5.28 | -21.7 | -11.0 | -26.4 |
| 870 | -5.26 | -5.41 | -5.27 | -21.3 | -10.8 | -26.3 |
| 890 | -5.25 | -5.41 | -5.27 | -20.8 | -10.7 | -26.3 |
| 902 | -5.24 | -5.41 | -5.27 | -20.6 | -10.6 | -26.3 |
| 915 | -5.24 | -5.41 | -5.27 | -20.3 | -10.5 | -26.1 |
| 928 | -5.23 | -5.41 | -5.26 | -20.0 | -10.4 | -26.0 |
| 940 | -5.23 | -5.41 | -5.26 | -19.8 | -10.3 | -26.0 |
| 960 | -5.22 | -5.42 | -5.26 | -19.4 | -10.2 | -25.8 |
| 980 | -5.22 | -5.42 | -5.26 | -19.1 | -10.1 | -25.6 |

## Against IF

RF at the measured LO plus the IF. The gain falls with the IF once C_L and the output conductance set a pole (equation 13).

| IF (MHz) | GT tt (dB) | GT ss (dB) | GT ff (dB) | S11 tt (dB) | S11 ss (dB) | S11 ff (dB) |
|---|---|---|---|---|---|---|
| 1 | -5.22 | -5.39 | -5.26 | -20.3 | -10.4 | -27.3 |
| 2 | -5.22 | -5.39 | -5.26 | -20.3 | -10.4 | -27.2 |
| 5 | -5.22 | -5.40 | -5.26 | -20.2 | -10.4 | -26.8 |
| 10 | -5.23 | -5.41 | -5.26 | -20.0 | -10.4 | -26.2 |
| 20 | -5.26 | -5.47 | -5.29 | -19.5 | -10.4 | -24.6 |
| 50 | -5.48 | -5.83 | -5.43 | -18.4 | -10.7 | -21.6 |
| 100 | -6.17 | -6.91 | -5.90 | -16.6 | -11.5 | -17.9 |
| 200 | -8.19 | -9.68 | -7.40 | -15.3 | -14.3 | -15.5 |

## Against switch width and R_L, tt

The switch conductance is scaled from the drawn 36 um, with the gate waveform unchanged (final drivers scaled with the switches). Each cell is GT / S11 in dB.

| Width (um) | R_L 100 ohm | R_L 120 ohm | R_L 144 ohm | R_L 170 ohm | R_L 200 ohm |
|---|---|---|---|---|---|
| 18 | -7.08 / -11.9 | -6.81 / -11.3 | -6.60 / -10.7 | -6.48 / -10.2 | -6.41 / -9.7 |
| 24 | -6.32 / -15.8 | -6.10 / -14.7 | -5.94 / -13.7 | -5.86 / -12.9 | -5.84 / -12.1 |
| 36 | -5.49 / -25.7 | -5.33 / -22.5 | -5.23 / -20.0 | -5.21 / -18.2 | -5.24 / -16.6 |
| 48 | -5.05 / -25.7 | -4.92 / -27.8 | -4.86 / -26.5 | -4.87 / -23.6 | -4.93 / -21.1 |
| 72 | -4.59 / -17.4 | -4.50 / -19.5 | -4.47 / -21.9 | -4.51 / -24.2 | -4.61 / -25.4 |

## Against switch width and R_L, ss

The switch conductance is scaled from the drawn 36 um, with the gate waveform unchanged (final drivers scaled with the switches). Each cell is GT / S11 in dB.

| Width (um) | R_L 100 ohm | R_L 120 ohm | R_L 144 ohm | R_L 170 ohm | R_L 200 ohm |
|---|---|---|---|---|---|
| 18 | -7.82 / -7.5 | -7.46 / -7.2 | -7.17 / -6.9 | -6.96 / -6.6 | -6.81 / -6.3 |
| 24 | -6.91 / -9.3 | -6.61 / -8.8 | -6.36 / -8.4 | -6.20 / -7.9 | -6.10 / -7.5 |
| 36 | -5.90 / -12.5 | -5.66 / -11.6 | -5.48 / -10.9 | -5.38 / -10.2 | -5.34 / -9.5 |
| 48 | -5.35 / -15.4 | -5.14 / -14.1 | -5.00 / -12.9 | -4.94 / -12.0 | -4.93 / -11.1 |
| 72 | -4.77 / -21.0 | -4.60 / -18.5 | -4.50 / -16.5 | -4.48 / -14.9 | -4.51 / -13.7 |

## Against switch width and R_L, ff

The switch conductance is scaled from the drawn 36 um, with the gate waveform unchanged (final drivers scaled with the switches). Each cell is GT / S11 in dB.

| Width (um) | R_L 100 ohm | R_L 120 ohm | R_L 144 ohm | R_L 170 ohm | R_L 200 ohm |
|---|---|---|---|---|---|
| 18 | -6.96 / -13.4 | -6.71 / -12.7 | -6.52 / -12.0 | -6.41 / -11.3 | -6.36 / -10.8 |
| 24 | -6.23 / -18.3 | -6.03 / -16.9 | -5.89 / -15.6 | -5.83 / -14.6 | -5.82 / -13.6 |
| 36 | -5.45 / -28.7 | -5.30 / -27.1 | -5.22 / -24.0 | -5.21 / -21.5 | -5.26 / -19.4 |
| 48 | -5.03 / -20.8 | -4.91 / -23.3 | -4.86 / -25.7 | -4.89 / -26.4 | -4.96 / -24.8 |
| 72 | -4.59 / -14.9 | -4.51 / -16.4 | -4.50 / -18.2 | -4.56 / -20.1 | -4.67 / -22.1 |
