# Calibration at the channel

The start-up calibration does not depend on the tone's frequency. A receiver that calibrates with
the tone at its own channel therefore gets codes for that channel, while the specification judges
2.45 GHz only. `make channels` runs the `channels` bench, which has its own configuration and stays out of
CI, at tt, ss_hot and ff_cold, and doc/channels_record.py writes this file from those runs.

Each run simulates the calibration bench's fit points once, each with one operating point and an
AC sweep from 2.3 to 2.5 GHz in 50 MHz steps. A model is fitted at 2.3, 2.4, 2.45 and 2.5 GHz from
those points, with the detector's transfer taken with its tone at the same channel. Both comparator
offsets are taken once a run, because the comparator fixture carries no tone. The FSM runs in Icarus on
each channel's model, and the 64 states are simulated on the transistors at each channel's codes
at all four frequencies. Channels that end on the same codes share one run. The chain is the
extracted vm_core with the other blocks on their schematics, as in the calibration bench.

A single channel can also be calibrated by the calibration bench itself, with CAL_CHANNEL_GHZ set
to the channel in GHz (2.3 to 2.5). Unset, it runs at 2.45 GHz exactly as CI runs it.

## Results

These figures come from `make channels` at revision f7ae4b6 with uncommitted changes (run folders
build/channels/CORNER). Codes are gain_trim/skew_trim, and the passes column gives the trim after
the amplitude pass, the skew after the skew pass and the trim after refinement (- where the pass
did not end). The skew balance is the skew code at which states 8 and 24 read equal on the
transistors at nominal trim, and the model's is the same on that channel's model at the trim that
the skew pass runs at. The skew margin is the calibration bench's skew_margin_codes, the distance of
the transistors' balance to the nearer end of the range, and the trim margin is that of gain_trim.
Note that the skew search counts a trip at code 1 as a rail, because it cannot tell it from a trip
at code 0. It ends in cal_fail wherever the model's balance is one code or less.

The last column holds the figures against the specification's 2.45 GHz limits
(4 degrees RMS phase error, 0.8 dB RMS gain error and 0.3 dB I/Q imbalance).

### Calibrated at the channel

| Corner | Channel (GHz) | Codes | Passes | Ends in | RMS phase error (deg) | RMS gain error (dB) | I/Q imbalance (dB) | Skew balance (code) | Model skew balance (code) | Skew margin (codes) | Trim margin (codes) | Within limits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.30 | 18/5 | 19/5/18 | cal_done | 0.574 | 0.086 | 0.059 | 5.54 | 5.25 | 1.46 | 13 | yes |
| tt | 2.40 | 16/3 | 16/3/16 | cal_done | 1.009 | 0.150 | 0.130 | 3.95 | 3.96 | 3.05 | 15 | yes |
| tt | 2.45 | 15/3 | 15/3/15 | cal_done | 0.649 | 0.095 | 0.118 | 3.23 | 3.37 | 3.23 | 15 | yes |
| tt | 2.50 | 15/2 | 15/2/15 | cal_done | 0.769 | 0.114 | 0.078 | 2.52 | 2.66 | 2.52 | 15 | yes |
| ss_hot | 2.30 | 22/2 | 21/2/22 | cal_done | 0.912 | 0.134 | 0.042 | 3.29 | 2.78 | 3.29 | 9 | yes |
| ss_hot | 2.40 | 20/1 | 19/1/20 | cal_done | 1.038 | 0.153 | 0.067 | 2.15 | 1.85 | 2.15 | 11 | yes |
| ss_hot | 2.45 | 19/1 | 18/1/19 | cal_done | 0.751 | 0.109 | 0.095 | 1.61 | 1.42 | 1.61 | 12 | yes |
| ss_hot | 2.50 | - | 17/-/- | cal_fail | | | | 1.08 | 0.99 | 1.08 | 15 | no |
| ff_cold | 2.30 | - | 15/-/- | cal_fail | | | | 8.05 | 8.50 | -1.05 | 15 | no |
| ff_cold | 2.40 | 12/6 | 13/6/12 | cal_done | 0.643 | 0.095 | 0.039 | 6.21 | 6.80 | 0.79 | 12 | yes |
| ff_cold | 2.45 | 11/5 | 12/5/11 | cal_done | 0.811 | 0.118 | 0.095 | 5.34 | 5.94 | 1.66 | 11 | yes |
| ff_cold | 2.50 | 10/5 | 11/5/10 | cal_done | 0.562 | 0.078 | 0.095 | 4.50 | 5.29 | 2.50 | 10 | yes |

### Calibrated once at 2.45 GHz

Here the 64 states are taken at the codes of the 2.45 GHz calibration and simulated at each
frequency. The skew margin is that of the frequency, where a calibration there would balance.

| Corner | Frequency (GHz) | Codes | RMS phase error (deg) | RMS gain error (dB) | I/Q imbalance (dB) | Skew margin (codes) | Within limits |
|---|---|---|---|---|---|---|---|
| tt | 2.30 | 15/3 | 2.509 | 0.376 | 0.543 | 1.46 | no |
| tt | 2.40 | 15/3 | 1.194 | 0.176 | 0.248 | 3.05 | yes |
| tt | 2.45 | 15/3 | 0.649 | 0.095 | 0.118 | 3.23 | yes |
| tt | 2.50 | 15/3 | 0.538 | 0.085 | 0.001 | 2.52 | yes |
| ss_hot | 2.30 | 19/1 | 2.293 | 0.343 | 0.449 | 3.29 | no |
| ss_hot | 2.40 | 19/1 | 1.202 | 0.177 | 0.186 | 2.15 | yes |
| ss_hot | 2.45 | 19/1 | 0.751 | 0.109 | 0.095 | 1.61 | yes |
| ss_hot | 2.50 | 19/1 | 0.538 | 0.081 | 0.027 | 1.08 | yes |
| ff_cold | 2.30 | 11/5 | 2.765 | 0.415 | 0.551 | -1.05 | no |
| ff_cold | 2.40 | 11/5 | 1.418 | 0.210 | 0.242 | 0.79 | yes |
| ff_cold | 2.45 | 11/5 | 0.811 | 0.118 | 0.095 | 1.66 | yes |
| ff_cold | 2.50 | 11/5 | 0.451 | 0.070 | 0.046 | 2.50 | yes |

### Cost

CPU is in seconds, for the fit points, the detector runs and the four calibrations together, and for
the runs of the 64 states, one for each distinct set of codes.

| Corner | CPU of fit and calibrations (s) | CPU of state runs (s) | State runs |
|---|---|---|---|
| tt | 496 | 729 | 4 |
| ss_hot | 398 | 476 | 3 |
| ff_cold | 991 | 1684 | 3 |

## Reach of the trim ranges

The trim ranges fall short at these channels:

- ss_hot at 2.50 GHz: ended in cal_fail in the skew pass (the model balances at skew code 0.99 at trim 17).
- ff_cold at 2.30 GHz: ended in cal_fail in the skew pass (the model balances at skew code 8.50 at trim 15), skew margin of -1.05 codes (balance at 8.05).
- ff_cold at 2.40 GHz: skew margin of 0.79 codes (balance at 6.21).

From 2.30 to 2.50 GHz the balance falls by 3.02 codes at tt, 2.21 codes at ss_hot, 3.55 codes at ff_cold.
On the transistors it runs from 1.08 (ss_hot at 2.50 GHz) to 8.05 (ff_cold at 2.30 GHz), a spread of
6.97 codes. A spare code at both ends leaves balances from 1 to 6, which is 5 codes,
and no recentring of the bank can reach every channel at every corner. The step would have to
grow about 1.39 times, and the residual skew, which the architecture plan
(Calibration) books at one full step, would grow with it at 2.45 GHz too. Because the
specification fixes the skew trim at 3 bits, we leave the bank as it is, and these channels stay
beyond its reach.
