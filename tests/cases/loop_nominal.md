# Nominal loop parameters

`loop_nominal.json` holds the loop model's parameters as the architecture plans them. They are planned values, not fitted ones: no simulation stands behind them. The logic bench uses them when it is given no parameter file, and the model bench replaces them with its own fit at each corner.

| Parameter | Value | Where it comes from |
|---|---|---|
| tuning gain | 150 MHz/V at 0.6 V in the band nearest 2.4 GHz | planned gain |
| bands | 16, 2.238 to 2.592 GHz over 0.40 to 0.80 V | planned bank coverage |
| pump | 50 uA up and down, no net charge | planned pump |
| filter | R 24 kOhm, C1 22 pF, C2 1.4 pF in total | planned filter |
| reset pulse | 200 ps | planned dead-zone guard |
| LDET strobe | 230 ps | the strobe falls about 30 ps after the reset pulse |
| divider delay, gain lag, sampling delay | 0 | not planned; the fit supplies them |

The band table is built from an ideal bank. Band b runs at 2.56 GHz / sqrt(1 + b k) at VMID, with k chosen so that band 15 runs at 2.26 GHz, and tunes by g 0.3 V tanh((V - 0.6 V) / 0.3 V) with g = 150 MHz/V (f / 2.4 GHz)^3. Each band then tunes about 63 MHz over 0.40 to 0.80 V, and the steps between bands run from 24 MHz at the top of the bank to 17 MHz at the bottom.
