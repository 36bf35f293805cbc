# Calibration loop on the transistor detection path

The `cal_loop` bench closes the start-up calibration on transistors. The ctrl RTL runs in Icarus
through d_cosim, with its start-up wait cut to 8 cycles by the START_WAIT parameter, because the
bench starts from a bias that is already up. The VGA input is the VM output that the fitted model
gives for the state, gain_trim and skew_trim that ctrl presents. Two 2.45 GHz sources in quadrature
make it behind the VM's output impedance, and their amplitudes are 16-bit words that the
co-simulation passes through one DAC bridge a bit. The bias, VGA, out_buffer, env_det, sample_swap,
cmp_preamp and strongarm are schematic transistors, so the detector's range and settling, the hold
capacitors, the preamplifier and the latch decide every comparison.

Each run fits its own model in the same way as the calibration bench, from AC runs of the whole chain
and short transients of the detection path (its transfer and both comparator offsets) at its corner
and sample, and runs the model-only FSM on that model beside the loop. These are the codes that
CI's calibration rows are judged at. We judge a run as follows:

- it ends in cal_done within 128 cycles of the 50 MHz reference, counted from the first hold,
- both trims are within one code of the model-only FSM's,
- with no tone it ends in cal_fail instead.

CI runs the tt case alone (row cal_loop_codes). `make cal-loop` runs every corner, the mismatch
samples and the cases below, outside CI, and writes this file with doc/cal_loop_record.py.

| Case | Setting |
|---|---|
| tone up | the tone 3 dB above the chain's level at ff_cold (CAL_LOOP_TONE_DB=3) |
| no tone | both sources at zero at tt (CAL_LOOP_TONE_DB=off) |
| offset | 2.4 mV (3 sigma of cmp_offset's samples) in series with the preamplifier's order-1 input at tt (CAL_LOOP_OFFSET_MV=2.4) |

## Results

These are schematic figures from `make cal-loop` at revision c8e2b3b with uncommitted changes. Codes are
gain_trim/skew_trim, and the passes column gives the trim after the amplitude pass, the skew after
the skew pass and the trim after refinement. The held difference is A - B on the first capacitor
pair just before the last order-1 comparison. CPU is in seconds, for the model fit and for the loop.

| Case | Run | Loop codes | Model codes | Distance | Ends in | Cycles | Passes | Last held (mV) | CPU fit, loop (s) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt/tt | 15/3 | 15/3 | 0 | cal_done | 104 | 15/3/15 | 7.86 | 268, 264 | met |
| ss_hot | ss_hot/ss_hot | 19/1 | 19/1 | 0 | cal_done | 104 | 18/1/19 | -6.32 | 219, 262 | met |
| ss_cold | ss_cold/ss_cold | 18/1 | 18/1 | 0 | cal_done | 104 | 17/1/18 | -13.61 | 249, 227 | met |
| ff_cold | ff_cold/ff_cold | 11/5 | 11/5 | 0 | cal_done | 104 | 12/5/11 | -93.24 | 665, 212 | met |
| tt, fixed-seed mismatch sample | mismatch/tt_sample_1 | 16/3 | 16/3 | 0 | cal_done | 104 | 16/3/16 | 36.91 | 287, 247 | met |
| tt, fixed-seed mismatch sample | mismatch/tt_sample_2 | 19/3 | 19/3 | 0 | cal_done | 104 | 19/3/19 | 2.73 | 292, 226 | met |
| tt, fixed-seed mismatch sample | mismatch/tt_sample_3 | 15/3 | 15/3 | 0 | cal_done | 104 | 15/3/15 | 1.17 | 285, 261 | met |
| tt, fixed-seed mismatch sample | mismatch/tt_sample_4 | 19/2 | 19/2 | 0 | cal_done | 104 | 18/2/19 | -3.91 | 249, 217 | met |
| tt, fixed-seed mismatch sample | mismatch/tt_sample_5 | 14/3 | 14/3 | 0 | cal_done | 104 | 14/3/14 | 18.72 | 260, 207 | met |
| ff_cold, tone 3 dB above the chain's level | tone_up_ff_cold/ff_cold | 11/5 | 11/5 | 0 | cal_done | 104 | 12/5/11 | -169.45 | 608, 217 | met |
| tt, order-1 comparator offset moved by 2.4 mV (3 sigma) | offset_tt/tt | 15/3 | 15/3 | 0 | cal_done | 104 | 15/3/15 | 7.86 | 245, 221 | met |
| tt, no tone | no_tone_tt/tt | 16/3 | 16/3 | 0 | cal_fail | 13 | -/-/- | 0.14 | 242, 158 | met |
