# Core with wire resistance

Written by doc/rc_check_record.py from `make rc-check`, which extracts the drawn core once with wire
resistance and once with capacitance alone and runs rc_rail, tail_dac_step and sparams on each at ss_cold.
Because a chain point takes minutes with wire resistance, sparams runs only state 0 at the nominal
skew code and maximum gain. Runs are in build/rc_check/rc and build/rc_check/c. Every figure is from the extracted core.

| Figure | Capacitance only | With wire resistance | Unit |
|---|---|---|---|
| source rail rise along the I row | 0.00 | 1.61 | mV |
| highest unit source above the vss pins | 0.00 | 6.90 | mV |
| bit 0 weight | 1.0003 | 1.0048 | LSB |
| bit 1 weight | 2.0006 | 2.0220 | LSB |
| bit 2 weight | 4.0012 | 4.0358 | LSB |
| bit 3 weight | 8.0013 | 8.0274 | LSB |
| bit 4 weight | 16.0007 | 16.0011 | LSB |
| settling 0 to 31 (1 %) | 2.724 | 3.105 | ns |
| settling 15 to 16 (1 %) | 2.737 | 3.017 | ns |
| 15 to 16 step | 1.0089 | 0.9480 | LSB |
| S21 of state 0 at maximum gain | -1.618 | -2.024 | dB |
| balun stage gain | 8.425 | 8.335 | dB |
| VM stage gain | -2.146 | -2.462 | dB |
| VGA stage gain | 7.146 | 7.146 | dB |

The rail figures are the source nodes of the I row's legs and bit diodes at code 31, from one
operating point. The westmost located unit sits at 6.72 mV and the eastmost at 5.29 mV.

| Bit | Lowest source | Highest source | Unit |
|---|---|---|---|
| 0 | 6.65 | 6.75 | mV |
| 1 | 6.16 | 6.90 | mV |
| 2 | 5.76 | 6.86 | mV |
| 3 | 5.43 | 6.88 | mV |
| 4 | 5.29 | 6.89 | mV |
