# Crossings

The specification holds the PLL to 1.2 V ± 5% and -40 to 125 °C, and CI visits that space at five corners: typ, slow (ss, 1.14 V, 125 °C, wcs passives), fast (ff, 1.26 V, -40 °C, bcs passives) and the two skewed corners. A block can still fail where the ranges cross in ways those corners never combine, for example slow transistors in the cold, or fast transistors against slow resistors and capacitors. Before the corners count as closed, each block's shortest bench was run once at four such crossings, outside CI.

| Crossing | MOS | VDD (V) | Temperature (°C) | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.20 | 27 | bcs |
| ff_wcs | ff | 1.20 | 27 | wcs |

## How they were run

`crossings/crossings.toml` includes `signoff/voltquietclock.toml` and adds the four crossings as corners. It sits outside `signoff/`, so CI never runs it. `make -f crossings/crossings.mk` runs the vco, pump, duty, ldet, model and coldstart benches at every crossing with `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1`, one run folder each in `build/crossings/BENCH_CROSSING`, three at a time, and the model and coldstart benches one at a time afterwards because each runs two simulators of its own. A missed row makes `signoff sim` exit non-zero. The run is kept all the same, and its exit status and wall time go to `build/crossings/BENCH_CROSSING.log`. `make -f crossings/crossings.mk loop LOOP_AT=CROSSING` runs the loop bench at one crossing.

The benches are the ones CI runs, with the same netlists: schematic blocks with junction areas and wire estimates, and the extracted clkout block (fingers merged) in the duty bench. Mismatch samples were left out (`--samples 0`). The runs were made on 23 December 2026 from commit 0e1a992. The vco, pump, duty and ldet benches saw no uncommitted change. The model and loop benches already carried the VSET selector (`spice/vsel.sp`) from the working tree, so their decks hold 271 devices instead of 255.

The CI figures beside the crossings below come from the CI run that the README's results quote (commit 95452b2, whose blocks and short benches equal those of 0e1a992).

## Every bench in the present state

On 24 December 2026 every bench ran once at the four crossings with `make -f crossings/crossings.mk short`, `model` and `long`, from the tree of commit e87beaa, whose blocks are those of commit 6be7e7f. The model bench, the loop bench at slow_cold and ss_bcs and the jitter bench at slow_cold and ss_bcs ran again with the model's pump deck of 6be7e7f (a settling check and a gmin for the operating point), because the first runs stopped on that deck (see the failures below). The vco bench's band runs still held 50 and 50 ns. Mismatch samples were left out, apart from the pump's ten samples at every crossing for reference_spur_mismatch. The runs shared the machine with one another, so their wall times (400 to 2300 s) say little.

| Row (limit) | Bench | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vco_low (at most 2.34 GHz) | vco | 2.1727 | 2.2925 | 2.3297 | 2.1452 |
| vco_high (at least 2.46 GHz) | vco | 2.5505 | 2.6206 | 2.6831 | 2.4858 |
| band_overlap (at least 30%) | vco | 66.83 | 64.38 | 65.79 | 63.73 |
| CK2 high over the bands (48 to 52%, project rows) | vco | 50.34 to 52.45 | 49.58 to 49.88 | 50.27 to 50.34 | 50.12 to 50.99 |
| vco_drift (at most 0.5 MHz) | vco | 0.023 | 0.003 | 0.001 | 0.041 |
| reference_spur (at most -40 dBc) | pump | -99.2 | -101.3 | -106.1 | -101.5 |
| reference_spur_mismatch, worst of 10 (at most -40 dBc) | pump | -93.4 | -97.2 | -99.0 | -99.0 |
| duty (48 to 52%) | duty | 49.03 | 51.05 | 49.30 | 50.30 |
| lock_detect_both_signs (0 misses) | ldet | 0 | 0 | 0 | 0 |
| ldet_threshold, REF ahead / FB ahead (under 50 ps) | ldet | 49 / 43 | 25 / 25 | 37 / 37 | 31 / 25 |
| device_stress at 1.26 V (0) | stress | not finished in 60 minutes | 0 | not finished in 60 minutes | 0 |
| startup_ready (at most 3.06 us) | startup | 2.389 | 2.067 | 1.919 | 2.158 |
| bandwidth at 100 MHz (1 to 3 MHz) | model | 2.205 | 1.360 | 1.918 | 1.871 |
| phase_margin, least of the three references (at least 50 deg) | model | 60.87 | 56.99 | 58.35 | 58.60 |
| lock_time (at most 20 us) | model | 16.44 | 16.44 | 19.72 | **21.49 at 102.5 MHz** |
| fit_case_failures (0) | model | 0 | 0 | 0 | **1** |
| release VCTRL (0.40 to 0.80 V) | model | 0.479 to 0.614 | 0.529 to 0.721 | 0.479 to 0.727 | 0.523 to 0.729 |
| lock_corners (at most 25 ps) | loop | 1.95 | 7.59 | 8.07 | 4.31 |
| lock_count (0) | loop | 0 | 0 | 0 | 0 |
| model_agreement (at most 20%) | loop | 1.30 | 15.62 | 4.56 | 16.00 |
| power (at most 36 mW) | loop | 10.33 | 12.96 | 13.97 | 11.15 |
| supply_jitter, 20 mV at 20 MHz (at most 12 ps) | ripple | 11.01 | 6.36 | 8.05 | 5.80 |
| supply_jitter_floor (at most 1 ps) | ripple | 0.715 | 0.155 | 0.653 | 0.394 |
| random_jitter, estimate (at most 1.5 ps) | jitter | bench refused | bench refused | 1.076 | 1.396 |

The pump's net charge behind the PFD reads -0.21 / -0.21 / -0.09 fC at 0.40 / 0.60 / 0.80 V at slow_cold, -0.04 / 0.15 / 0.47 fC at fast_hot_low, -0.05 / -0.28 / -0.07 fC at ss_bcs and 0.04 / 0.02 / 0.21 fC at ff_wcs, so fast_hot_low at 0.80 V is the largest yet (an open item, not a row). The model bench, which stopped at every crossing in the first runs, now runs at all four, and the frac_ rows missing at every crossing are of the fractional mode, which is not built.

Three rows missed or had no figure at a crossing in these runs:

- lock_time at ff_wcs: the cold start at 102.5 MHz locks in 21.49 us against 20. At ff with wcs passives the top band reaches only 2.486 GHz, 26 MHz above the 2.46 GHz target, so the search ends at the window's edge. The 100 and 97.5 MHz starts lock in 16.03 and 16.44 us.
- device_stress at slow_cold and ss_bcs: the band-15 oscillator deck at 0.40 V did not finish within the bench's 15 minutes. A second run with four times the time-out (`patience = 4`) stopped after 60 minutes, with the same deck unfinished at slow_cold and the first deck (band 0 at 0.40 V) unfinished at ss_bcs. The two band-0 decks at slow_cold read 0.
- random_jitter at slow_cold and fast_hot_low: the jitter bench refused its own impulse sensitivity, which moved 10.5% and 9.1% of its rms with kick size and sign against 5%. This is the check that refused two of the attempts on the tail's flicker, with the cause not found.

Each went on `signoff/pending` under a project key, and the next section gives their mends.

### The crossings' misses mended

The three misses above were mended afterwards, and the benches that show them ran again at the crossings from the tree of commit 1d11e0d with each change.

| Row (limit) | Bench | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| lock_time (at most 20 us) | model | 16.44 | 16.44 | 17.04 | 18.94 |
| fit_case_failures (0) | model | 0 | 0 | 0 | 0 |
| device_stress at 1.26 V (0) | stress | 0 | 0 | **2** | 0 |
| lock_detect_both_signs (0 misses) | ldet | 0 | 0 | | |
| ldet_threshold, REF ahead / FB ahead (under 50 ps) | ldet | 49 / 43 | 25 / 25 | | |
| random_jitter, estimate (at most 1.5 ps) | jitter | 0.970 | **1.660** | | |

The end band is now counted first while C1 is still moving to VHI or VLO, and the loop is released at once where that count already reaches the target, so the cold start at ff_wcs locks in 18.94 us. At slow_cold and fast_hot_low the fitted logic ran against the fits of the runs above rather than in a new model bench. The stress decks take a 1 TOhm shunt on every node, without which no operating point converged at slow_cold and ss_bcs, and hold the divider until 5 ns. They then found the lock detector's sampler at Vgd 1.61 V at slow_cold, which keepers on its floating nodes mend (doc/failures.md, lock detector), and at ss_bcs the two varactors of the open item above. The jitter bench's refusals came from the bench, which read each kick on the tails of the kicks before it. Mended, it gives the first estimate at fast_hot_low, 1.66 ps, which misses random_jitter and stands on `signoff/pending` as crossing_random_jitter. The ldet figures are those of the bench with the sampler's keepers, and the pump's net charge at typ moved by 0.007 fC with them.

## Rows at the crossings in the first runs (commit 0e1a992)

| Row | Bench | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vco_low, vco_high, vco_drift | vco | met (vco_low on a false reading) | met | met | met |
| band_overlap | vco | missed (TSPC divides by 3 and 4), met with the mend | met | met | met |
| reference_spur | pump | met | met | met | met |
| duty | duty | met (48.55%) | met (51.50%) | met | met |
| duty under mismatch (10 samples, held at typ by the limits) | duty | missed, divider fails in some samples (also at slow) | missed (mean plus 3 sigma 52.20%) | not run | not run |
| lock_detect_both_signs | ldet | bench stopped, missed with a node shunt | met | missed | met |
| bandwidth, phase_margin | model | bench stopped, met from the copy | bench stopped, met from the copy | bench stopped, met from the copy | bench stopped, met from the copy |
| lock_time | model | bench stopped, missed from the copy (never locks) | bench stopped, met from the copy | bench stopped, missed from the copy (never locks) | bench stopped, met from the copy |
| lock_corners, lock_count, model_agreement | loop | met with the mend | not run | not run | not run |
| supply_jitter, supply_jitter_floor, reference_spur_mismatch | ripple, pump | not run | not run | not run | not run |

The copy is the model bench with a wider lock-detect sweep, described under the model bench below, and the mend is the oscillator buffer described under the failures.

## Results

Each table gives the figures a bench prints, the CI figures at typ, slow and fast, and the four crossings. A row of the specification that a figure misses at a crossing is named under the table. Wall times are those of `signoff sim` on a machine shared with other runs.

### vco bench

| Figure | typ | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| f_low_ghz (vco_low, at most 2.34) | 2.2332 | 2.1686 | 2.2946 | 1.0866 (false) | 2.2933 | 2.3303 | 2.1459 |
| f_high_ghz (vco_high, at least 2.46) | 2.5803 | 2.5271 | 2.6237 | 2.5529 | 2.6234 | 2.6859 | 2.4882 |
| overlap_pct (band_overlap, at least 30) | 65.04 | 63.27 | 63.72 | -1123.21 | 63.99 | 65.55 | 63.38 |
| lock_band | 7 | 4 | 10 | 5 | 10 | 12 | 3 |
| gain_mhz_v | 163.06 | 167.88 | 145.36 | 183.81 | 143.15 | 151.87 | 168.67 |
| pushing_mhz_v | -182.25 | -171.68 | -170.52 | -178.85 | -170.23 | -195.47 | -169.83 |
| cvctrl_pf | 0.6538 | 0.6925 | 0.7117 | 0.6440 | 0.6755 | 0.6335 | 0.6864 |
| drift_mhz (vco_drift, at most 0.5) | 0.003 | 0.005 | 0.004 | 0.001 | 0.010 | 0.003 | 0.003 |
| gain_lag_pct | 0.45 | 0.14 | -0.03 | -0.18 | 0.24 | -0.05 | -0.07 |
| wall time (s) | 651 | 634 | 441 | 421 | 382 | 401 | 432 |

At slow_cold the TSPC divides by 3 in bands 10 to 12, by 3 and 4 in turn in band 13 and by 4 in bands 14 and 15 (band 15 reads 1.087 GHz), so band_overlap is missed and the f_low figure is not a tank frequency at all, although signoff counts it as meeting vco_low. Every other crossing meets the three oscillator rows. The tightest is vco_low at ss_bcs, where band 15 reaches down to only 2.330 GHz, 10 MHz inside the limit, because the bcs MIM capacitors are at their smallest. At 97.5 MHz the model bench's search accordingly ends on band 15 there, with lock at 0.50 V.

### pump bench

| Figure | typ | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| net_charge_fc at 0.40 / 0.60 / 0.80 V | 0.09 / -0.18 / 0.01 | 0.24 / -0.14 / -0.16 | 0.17 / -0.05 / 0.09 | 0.14 / -0.19 / -0.14 | 0.10 / 0.11 / 0.26 | 0.10 / -0.27 / -0.13 | 0.14 / 0.00 / 0.12 |
| zero_offset_ps at 0.40 / 0.60 / 0.80 V | -1.71 / 3.52 / -0.16 | -5.63 / 2.76 / 3.91 | -3.12 / 0.99 / -1.64 | -2.74 / 3.73 / 2.96 | -2.10 / -2.18 / -5.41 | -1.57 / 4.01 / 1.98 | -3.25 / -0.04 / -3.00 |
| charge_slope_ua at 0.40 / 0.60 / 0.80 V | 51.8 / 52.0 / 50.2 | 43.1 / 49.8 / 41.9 | 55.3 / 53.5 / 52.2 | 49.5 / 51.5 / 48.7 | 46.2 / 52.2 / 47.2 | 63.4 / 67.6 / 64.0 | 43.8 / 41.6 / 40.6 |
| fundamental_na at 0.40 / 0.60 / 0.80 V | 34.5 / 29.2 / 41.2 | 22.2 / 29.0 / 54.5 | 26.0 / 31.9 / 39.4 | 62.2 / 4.4 / 6.4 | 12.0 / 34.2 / 54.5 | 31.6 / 17.2 / 25.7 | 32.4 / 41.7 / 55.5 |
| buffer_offset_mv at 0.40 / 0.60 / 0.80 V | -0.14 / -0.21 / -0.34 | -0.21 / -0.27 / -0.47 | -0.09 / -0.13 / -0.21 | -0.27 / -0.29 / -0.44 | 0.00 / -0.09 / -0.28 | -0.25 / -0.28 / -0.43 | -0.08 / -0.14 / -0.26 |
| impedance_ohm | 1130 | 1036 | 1172 | 1076 | 1148 | 1240 | 1043 |
| lock_band, gain_mhz_v | 7, 163.2 | 4, 167.9 | 10, 146.0 | 5, 184.2 | 10, 142.8 | 12, 151.6 | 2, 172.9 |
| spur_dbc (reference_spur, at most -40) | -100.45 | -98.52 | -101.49 | -96.24 | -99.05 | -102.60 | -98.05 |
| wall time (s) | 159 | 166 | 166 | 143 | 142 | 122 | 152 |

The reference spur stays below -96 dBc at every crossing. The residuals (all within 0.008 fC) are left out of the table. The pump current follows the passives, because the bias sets every output current through rppd. The charge slope reads 63 to 68 µA at ss_bcs and 41 to 44 µA at ff_wcs against 50 to 52 µA at typ, and the filter resistor moves the other way (model bench below). The net charge behind the PFD spans -0.27 to +0.26 fC over the crossings against -0.18 to +0.24 fC at typ, slow and fast, both outside the 0.15 fC aimed for (an open item, not a row).

### duty bench (extracted clkout)

| Figure | typ | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| duty_pct (duty, 48 to 52) | 50.031 | 49.152 | 50.249 | 48.547 | 51.504 | 49.609 | 50.569 |
| duty_estimate_pct | 50.117 | 49.278 | 50.297 | 48.594 | 51.515 | 49.695 | 50.632 |
| q_duty_pct | 49.983 | 49.773 | 50.173 | 49.175 | 51.058 | 49.681 | 50.359 |
| frequency_mhz | 599.999 | 599.996 | 600.001 | 600.001 | 600.000 | 600.001 | 600.000 |
| delay_q_out_ps | 219.79 | 318.68 | 159.26 | 318.06 | 198.53 | 269.84 | 178.65 |
| out_rise_ps / out_fall_ps | 47.95 / 36.92 | 67.56 / 52.15 | 34.03 / 27.27 | 60.28 / 48.40 | 44.86 / 36.77 | 57.64 / 43.60 | 39.05 / 31.11 |
| wall time (s) | 46 | 45 | 45 | 49 | 49 | 49 | 56 |

Duty holds at every crossing, but slow_cold (48.55%) and fast_hot_low (51.50%) sit closer to the limits than any CI corner. Most of the shift is already in the divider's Q (49.18% and 51.06%), and the output buffer moves it by a further -0.63% and +0.45%. The pulse-width estimate follows the simulated duty within 0.09% at every crossing.

### ldet bench

| Figure | typ | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ldet_lead (of 4) | 4 | 4 | 4 | stopped | 4 | 4 | 4 |
| ldet_lag (of 4) | 4 | 4 | 4 | stopped | 4 | 4 | 4 |
| ldet_locked (of 0) | 0 | 0 | 0 | stopped | 0 | 4 | 0 |
| ldet_missed (lock_detect_both_signs, 0) | 0 | 0 | 0 | stopped | 0 | 4 | 0 |
| wall time (s) | 66 | 68 | 67 | 3 | 79 | 74 | 68 |

At ss_bcs LDET reports a fault in every cycle with REF and FB in step, so lock_detect_both_signs is missed. At slow_cold the bench stopped at its first operating point (see below).

### model bench

The model bench stopped at every crossing before its linear figures, for two reasons found in the block runs. At slow_cold the bank fit met band 15 at 1.09 GHz (the TSPC fault above) and reported "band 0 at 0.4 V fits no real frequency". At the other three the lock-detect sweep, which steps REF ahead of FB from 0 to 60 ps, never switched once from clean to fault: LDET read a fault at every offset at ss_bcs, and no fault up to 60 ps at fast_hot_low and ff_wcs. To get the loop figures all the same, the model bench was run again from a copy (`build/crossings/mend/bench`) that sweeps up to 200 ps, adds a 1 TΩ shunt on every node of the sweep deck, and takes a threshold of zero where LDET faults in step, so that the model's logic meets the same detector that never reports lock. The copy also carries the oscillator mend described below.

| Figure | typ | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| bandwidth_mhz at 97.5 / 100 / 102.5 MHz (bandwidth, 1 to 3) | 1.87 / 1.98 / 2.07 | 2.06 / 2.14 / 2.12 | 1.53 / 1.85 / 1.64 | 2.15 / 2.20 / 2.27 | 1.61 / 1.33 / 1.70 | 1.55 / 1.90 / 2.01 | 1.77 / 1.83 / 2.14 |
| phase_margin_deg (phase_margin, at least 50) | 61.4 / 61.4 / 61.3 | 60.8 / 60.5 / 60.6 | 58.7 / 59.7 / 59.1 | 60.7 / 60.6 / 60.3 | 59.6 / 58.0 / 59.9 | 59.5 / 60.7 / 60.8 | 61.5 / 61.4 / 60.6 |
| lock_time_us (lock_time, at most 20) | 13.88 / 13.53 / 13.20 | 13.90 / 13.70 / 13.42 | 13.88 / 13.53 / 13.20 | never locks | 13.88 / 13.53 / 13.20 | never locks | 13.88 / 13.53 / 16.09 |
| band | 10 / 7 / 4 | 7 / 4 / 1 | 13 / 10 / 6 | 8 / 5 / 2 | 13 / 9 / 6 | 15 / 12 / 9 | 5 / 2 / 0 |
| gain_mhz_v | 159.6 / 168.4 / 175.8 | 165.0 / 171.6 / 170.4 | 133.0 / 162.0 / 142.5 | 184.5 / 188.8 / 195.2 | 135.2 / 110.3 / 143.6 | 122.1 / 151.4 / 160.9 | 159.9 / 165.2 / 193.1 |
| ldet_threshold_up_ps | 36.0 | 32.0 | 40.0 | fault in step | 65.0 | fault in step | 75.0 |
| reset_pulse_ps | 382.5 | 449.7 | 305.5 | 598.7 | 268.6 | 382.9 | 380.1 |
| divider_delay_ps | 950.0 | 1306.2 | 683.3 | 1421.1 | 833.4 | 1178.4 | 754.8 |
| net_charge_fc | -0.238 | -0.178 | -0.130 | -0.203 | 0.012 | -0.294 | -0.087 |
| filter_r_kohm | 24.00 | 26.93 | 21.41 | 26.15 | 22.04 | 21.61 | 26.40 |
| pump_up_ua at 0.60 V | 50.22 | 47.41 | 53.88 | 45.58 | 54.31 | 59.07 | 43.05 |
| wall time (s), bench as in CI | 214 | 200 | 246 | 145, failed | 178, failed | 175, failed | 175, failed |
| wall time (s), copy | | | | 217 | 228 | 218 | 235 |

The copy at typ reads bandwidths of 1.88 / 1.99 / 2.08 MHz, phase margins of 61.6 / 61.5 / 61.4°, lock times of 13.88 / 13.53 / 13.20 µs and an LDET threshold of 36.0 ps (206 s), within 1% of the CI figures, so the copy itself moves none of the figures above.

The linear rows hold at every crossing. The pump current times the filter resistor, which sets the loop gain, stays within -5.7% (ff_wcs) and +5.9% (ss_bcs) of typ. At ss_bcs and slow_cold `locked` never rises in the cold start, so lock_time is missed there. Note that the search ends on an end band at two crossings: band 15 at 97.5 MHz at ss_bcs and band 0 at 102.5 MHz at ff_wcs. At ff_wcs the end band costs the recount at VHI, which brings the cold start at 102.5 MHz to 16.09 µs, still inside the row.

### loop bench at slow_cold

The loop bench was run at slow_cold, where the short benches found the most trouble: the slowest gates (reset pulse 599 ps, divider delay 1421 ps), the highest tuning gain (184 to 195 MHz/V) and the duty closest to its limit. It ran with the oscillator mend below, from the model bench's copy, because the bench as in CI would have fitted its model on the faulty band 15 and failed at the replay.

| Figure | typ | slow | fast | slow_cold |
|---|---|---|---|---|
| band, preset_vctrl_v | 7, 0.5963 | 4, 0.5699 | 10, 0.6154 | 5, 0.5746 |
| preset_held_runs | 2 | 3 | 2 | 3 |
| devices | 255 | 255 | 255 | 271 |
| start_offset_mhz | 0.086 | -0.148 | -0.172 | -0.135 |
| first_gap_ps | 250.09 | 250.20 | 249.95 | 250.08 |
| lock_error_ps (lock_corners, at most 25) | 2.95 | 1.84 | 10.45 | 5.47 |
| port_error_ps | 19.64 | 29.72 | 5.03 | 39.53 |
| count_error (lock_count, 0) | 0 | 0 | 0 | 0 |
| power_mw | 12.457 | 10.941 | 14.090 | 10.251 |
| model_error_pct (model_agreement, at most 20) | 5.44 | 1.38 | 9.40 | 9.98 |
| wall time (s) | 1725 | 1691 | 1871 | 1474 |

The loop locks at slow_cold and meets every row of the loop bench. The gap at the ports is the widest seen (39.5 ps), while the rows read the gap at the flops' clock pins. The copy's zero LDET threshold does not reach model_error_pct, because the model's strobe only sets LDET and never acts on the pump. The loop bench was not run at fast_hot_low, ss_bcs or ff_wcs. Their short benches and the model show nothing that the loop bench would reach: the bands, spur and loop figures hold, and the LDET fault at ss_bcs acts on the logic alone, which the loop bench does not run.

## Failures and their causes

### TSPC divides by 3 or 4 in the low bands at slow_cold

At ss and -40 °C, with every bank capacitor switched in, the tank swings only from 0.12 to 0.78 V. The tank buffer (XMBPN 3 um against XMBPP 4 um on VDDQ) then pulls CKV down to 0.20 V at best and keeps it below the PMOS threshold for only a short part of the cycle. Through its 2 um PMOS stack (XM1, XM2) the TSPC's first stage charges X to about 0.6 V in one low phase and needs a second or third to finish, so CK2 runs at a third or a quarter of the tank. Bands 0 to 9 swing 0.06 to 0.81 V and still divide by 2.

The mend widens the buffer NMOS and its dummy on LN from 3 to 4.5 um, so CKV reaches ground on the smallest swing. Widening the TSPC's PMOS stack to 3 um instead left band 15 dividing by 4. With the mend (run folders `build/crossings/mend/vco_CORNER`) the vco bench reads:

| Figure | typ | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| f_low_ghz (vco_low, at most 2.34) | 2.2323 | 2.1677 | 2.2936 | 2.1726 | 2.2923 | 2.3294 | 2.1450 |
| f_high_ghz (vco_high, at least 2.46) | 2.5792 | 2.5261 | 2.6225 | 2.5521 | 2.6221 | 2.6847 | 2.4871 |
| overlap_pct (band_overlap, at least 30) | 65.05 | 63.35 | 63.74 | 66.63 | 64.11 | 65.58 | 63.43 |
| lock_band | 7 | 4 | 10 | 5 | 10 | 12 | 3 |
| gain_mhz_v | 162.74 | 167.80 | 145.71 | 184.36 | 143.25 | 152.03 | 168.22 |
| pushing_mhz_v | -178.58 | -173.71 | -172.98 | -181.86 | -168.75 | -193.99 | -170.45 |
| cvctrl_pf | 0.6635 | 0.6904 | 0.6944 | 0.6644 | 0.6801 | 0.6345 | 0.7188 |
| drift_mhz (vco_drift, at most 0.5) | 0.005 | 0.003 | 0.001 | 0.004 | 0.006 | 0.001 | 0.000 |
| gain_lag_pct | -0.13 | 0.05 | 0.00 | 0.02 | 0.12 | 0.13 | 0.36 |
| wall time (s) | 399 | 378 | 420 | 364 | 373 | 383 | 379 |

Every row holds at every corner and crossing, and the band ends move down by 0.8 to 1.3 MHz against the runs without the mend. Single 60 ns runs of the oscillator deck with the mend show CK2 at half the tank in band 0 at 0.80 V and band 15 at 0.40 V at typ, slow, fast, skew_sf, skew_fs and all four crossings, with CKV swinging from -0.05 to 0.00 V up to 0.97 to 1.19 V and high for 48 to 59% of the cycle.

### LDET faults in step at ss_bcs and slow_cold

The sampler reads UP (and DN) when a strobe falls, and the strobe is meant to fall just after the in-step reset pulse ends. The two are timed by different mixes of elements. The UP pulse ends after six gate stages (the flop's clocked stack, the upint inverter, the NAND, the reset driver, the clear device and the upstore pull-up) and one rhigh RC, while the strobe falls after one rhigh RC into a larger gate and one starved NMOS. The PFD alone with REF stepped ahead of FB reads, from the rising REF clock at the flops:

| Corner | UP pulse ends (ps) | strobe falls (ps) | strobe less UP end (ps) | LDET threshold |
|---|---|---|---|---|
| typ | 452 | 424 | -28 | 30 to 40 ps |
| slow | 554 | 498 | -56 | 30 to 40 ps |
| fast | 354 | 354 | 0 | 40 to 50 ps |
| skew_sf | 522 | 486 | -36 | 30 to 40 ps |
| skew_fs | 450 | 402 | -48 | 20 to 30 ps |
| slow_cold | 694 | 542 | -152 | fault in step |
| fast_hot_low | 338 | 356 | +18 | 60 to 80 ps |
| ss_bcs | 480 | 392 | -88 | fault in step |
| ff_wcs | 432 | 458 | +26 | 60 to 80 ps |

The times are taken where upstore and the strobe cross VDD/2, while the sampler's PMOS turns off well above VDD/2, so the threshold sits 40 to 90 ps above the difference. With slow transistors and fast resistors (ss_bcs) the UP pulse grows by 28 ps over typ while the strobe comes 32 ps earlier. At slow_cold the gates in the reset loop slow far more than the strobe's single NMOS, and the UP pulse grows by 242 ps against 118 ps. In both cases the strobe falls while UP is still high, LDET reports a fault in every cycle and `locked` never rises. With fast transistors against slow passives the strobe comes late and the threshold widens to 65 ps (fast_hot_low) and 75 ps (ff_wcs). The loop itself still locks, because LDET only feeds the logic.

No small mend was found. Two longer strobe resistors were tried on the PFD alone (XRrefdelay and XRfbdelay, 2.75 um long as drawn):

| Strobe resistor length | typ | ss_bcs | slow_cold | ff_wcs |
|---|---|---|---|---|
| 2.75 um (as drawn) | 30 to 40 ps | fault in step | fault in step | 60 to 80 ps |
| 4.25 um | 150 to 200 ps | 80 to 100 ps | 100 to 150 ps | over 200 ps |
| 5.5 um | over 200 ps | 150 to 200 ps | over 200 ps | |

Both clear the in-step fault, but only by widening the threshold four to six times at typ, and the model bench's sweep (up to 60 ps) would then fail at every corner. The strobe needs a delay built like the reset path (the same gate stages and the same rhigh RC, plus a fixed margin), so that it follows transistors and resistors alike. This stays open.

### The ldet bench stops at slow_cold

The first run of the ldet bench at slow_cold ended at its operating point with every node at NaN ("Transient op failed, timestep too small"). The PFD holds dynamic nodes between series devices that are all off at DC, and at ss and -40 °C their leakage is too small to pin them. With `.options rshunt=1e12` (1 TΩ from every node to ground) added to the bench's deck the operating point converges. The ldet bench then reads ldet_missed = 4 at slow_cold (all four in-step readings faulted, run folder `build/crossings/mend/ldet_slow_cold_rshunt`, 69 s), which misses lock_detect_both_signs as at ss_bcs. The same bench reads all twelve readings right at typ (66 s), so the shunt does not move the detector.

### Duty under mismatch at slow_cold and fast_hot_low

Because the nominal duty sat within 0.6% of a limit at both crossings, the duty bench was also run with ten fixed-seed mismatch samples there (`signoff sim crossings/crossings.toml duty --corner CROSSING --samples 10`, run folders `build/crossings/duty_mismatch_CROSSING`, 484 and 498 s). The specification asks for 48 to 52% at every corner and under mismatch, while the duty_mismatch row of the limits is held at typ alone.

| Sample | slow_cold duty (%) | slow_cold Q duty (%) | fast_hot_low duty (%) | fast_hot_low Q duty (%) |
|---|---|---|---|---|
| nominal | 48.547 | 49.175 | 51.504 | 51.058 |
| 1 | 48.900 | 49.035 | 51.311 | 50.794 |
| 2 | 38.963 | 42.414 | 51.738 | 51.252 |
| 3 | 49.285 | 49.536 | 51.912 | 51.196 |
| 4 | 47.511 | 48.782 | 51.544 | 51.092 |
| 5 | 48.420 | 48.959 | 51.408 | 50.946 |
| 6 | 47.674 | 48.757 | 51.409 | 51.031 |
| 7 | 42.288 | 45.398 | 51.348 | 51.141 |
| 8 | 48.713 | 49.499 | 51.066 | 51.015 |
| 9 | 47.879 | 49.189 | 51.348 | 51.011 |
| 10 | no value (Q high for 40% of the time) | | 51.658 | 51.195 |
| mean less and plus 3 sigma | not computed | | 50.744 / 52.205 | |

At fast_hot_low the samples stay between 51.07 and 51.91%, but their mean plus three sigma reaches 52.20%, so the duty_mismatch row would miss there if it were held at that crossing. At slow_cold the divider itself breaks down. Five samples fall below 48%, two of them to 39 and 42%, and in sample 10 Q rises too slowly for the pulse-width measure, which stops the bench. The TSPC output CK2 is high for 63% of its period at typ and 69% at slow_cold, so the splitter's CLKP phase shrinks from 38% to 31% (28.5% in sample 2, about 240 ps). The master latch's node MX falls only to about 0.3 V within that phase and stays there for about 0.5 ns before it reaches ground, and Q rises slowly and late, high for 42% of the period. The nominal run at slow_cold already shows Q at 49.2%.

The weakness is not the crossing's alone. The same ten seeds at CI's slow corner (run folder `build/crossings/duty_mismatch_slow`, 232 s with two samples at a time) read 42.73% in sample 10 and 45.63% in sample 7, with the other eight between 48.46 and 49.98%. There CK2 is high for 68% of its period (70% in sample 10), CLKP for 30% (27%), and in sample 10 MX bottoms out at 0.15 V. The limits hold duty_mismatch at typ alone, where CK2 is high for 63% and the 20 CI samples read 49.67 to 50.45%, so CI does not see it. No mend was tried. The master latch's write through the short phase at ss and -40 °C, or the TSPC's output duty, needs redesign and mismatch runs of its own.

## What was not run in the first runs

Every bench below ran at every crossing in the present state (above). In the first runs the ripple bench was not run at any crossing, and the loop bench at one crossing only (slow_cold, above), because each takes 20 to 30 minutes a corner. The jitter bench was not run, because it had no entry in the configuration when these runs were made, and neither was the logic bench, a cycle simulation that no transistor corner changes. The fixed-seed mismatch rows were left out of the runs above, apart from the duty runs at slow_cold and fast_hot_low, and reference_spur_mismatch was not run at any crossing. With the oscillator mend, the vco bench was run at typ, slow, fast and the four crossings and the model bench (from its copy) at typ and the four crossings. The pump bench, which reads the tuning gain through the same buffer, and the skewed corners were not run again with it, apart from the single oscillator runs named there.

## Since these runs

The vco bench now fails when CK2 does not run at half the tank, so a skipping TSPC can no longer read as a low band. The oscillator buffer mend went into `spice/vco.sp` and came out again: in the CI run with it, the ripple bench's quiet floor read 1.80 ps at slow against 0.56 ps before (limit 1 ps), with consecutive CLKOUT periods alternating by about 1.6 ps at the CNT rate, so the TSPC at slow_cold stays open on `signoff/pending`. The ldet deck and the model bench's lock-detect sweep take `.options rshunt=1e12`. The duty cycle under mismatch at slow and fast is held in CI by the project's own row `duty_mismatch_corners`. The lock detector at ss_bcs and slow_cold and the duty cycle under mismatch at ss and 1.14 V stay open on `signoff/pending`.

## After the repairs for the whole specified range

The TSPC retimed on the clock's falling edge, the strobes that copy the reset path, the bank's mid-supply bias, the filter's own HOLDB, the divider restart and the quiet rail's start-up timer changed the vco, pump, duty, ldet and oscillator decks, so the short benches were run again at the four crossings with `make -f crossings/crossings.mk short JOBS=2` from the tree of commit be3146e less the quiet rail's start-up timer and the start-up bench's shunt option, which came in after these runs were started. The stress and start-up benches are new. Mismatch samples were left out. signoff also ran each bench's rows at -40 C where a row asks for it, so the vco bench ran twice at each crossing.

| Figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| f_low_ghz (vco_low, at most 2.34) | 2.1727 | 2.2925 | 2.3297 | 2.1452 |
| f_high_ghz (vco_high, at least 2.46) | 2.5505 | 2.6206 | 2.6831 | 2.4858 |
| overlap_pct (band_overlap, at least 30) | 66.83 | 64.38 | 65.79 | 63.73 |
| CK2 high, lowest and highest over bands (%) | 50.34 / 52.45 | 49.58 / 49.88 | 50.27 / 50.34 | 50.12 / 50.99 |
| pushing_mhz_v | -176.5 | -170.5 | -193.8 | -170.9 |
| drift_mhz (vco_drift, at most 0.5) | 0.023 | 0.003 | 0.001 | 0.041 |
| net charge at 0.40 / 0.60 / 0.80 V (fC) | 0.11 / -0.20 / -0.15 | 0.09 / 0.11 / 0.26 | 0.07 / -0.29 / -0.14 | 0.14 / 0.00 / 0.13 |
| spur_dbc (reference_spur, at most -40) | -96.0 | -99.7 | -103.6 | -99.3 |
| duty_pct (duty, 48 to 52) | 49.23 | 51.45 | 49.52 | 50.54 |
| ldet_missed (lock_detect_both_signs, 0) | 0 | 0 | 0 | 0 |
| LDET threshold, REF ahead / FB ahead (ps) | 37 / 43 | 25 / 25 | 37 / 37 | 25 / 25 |
| stress exceedances at 1.26 V | bench stopped (operating point) | 0 | 2 | 0 |
| start-up ready (us) | bench stopped (operating point) | 2.07 | bench stopped (operating point) | 2.17 |

The TSPC divides by exactly 2 in every band at every crossing, and CK2 stays within 49.6 to 52.5% of its period, so the division failure of slow_cold is mended. The lock detector reads right at ss_bcs and slow_cold, where the old strobe faulted in step, and its threshold stays under 50 ps at fast_hot_low and ff_wcs. At ss_bcs at 1.26 V the varactors' gates reach 1.61 and 1.62 V against their bulk (xvco.xmv3 and xmv4, Vgb) in band 0 at VCTRL 0.80 V, because the bcs MIM coupling capacitors pass more of the larger tank swing onto the gates above VDDQ; that crossing of slow transistors, fast passives and the highest supply is outside CI and stands on the pending list with the PFD's exceedance at skew_sf. The stress bench at slow_cold and the start-up bench at slow_cold and ss_bcs stopped on the chain's operating point at rest, which the start-up bench now takes with a shunt option on every node; the start-up bench at slow and -40 C then reads 2.42 us in its own run. The model bench and the long benches were not run at the crossings in this state.
