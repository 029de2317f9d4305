# voltquietclock

voltquietclock is a 600 MHz core-clock PLL for a many-core accelerator on IHP SG13G2 at 1.2 V. An LC oscillator runs at 2.4 GHz and is divided by 4, and the last divide-by-2 is a symmetric static divider that sets a 50% duty cycle without trim. The oscillator's tail source sits at the top and every stage between the tank and the last output inverter runs from a quiet local rail, because the PLL shares its supply with the switching cores it clocks. A small control block brings the loop up: it waits for the bias, searches the oscillator's 16 bands against the reference, releases the loop and watches it for lock.

```
              +-----+   UP/UPB   +----+        +-----+       +-----------------+
 REF 100 MHz->| pfd |----------->| cp |--VCTRL-| lpf |------>| vco + coil      |--CKV 2.4 GHz
         +--->|     |   DN/DNB   |    |<-DUMP->|cpbuf|       | 16 bands        |
         |    +-----+--LDET      +----+        +-----+       +-----------------+
         |       |                          HOLD ^  ^ VSET           ^ B[3:0]   | CKV
         |       v LDET                          |  |                |          |
         |    +----------------------------------|--+-- vsel <- VMID VLO VHI    |
         |    | vqc_ctrl (REF domain): sequencer, band search, lock   |<- CNT -+  |
         |    +------------------------------------------------------+        |  |
         |  FB 100 MHz  +------+  QB  +--------------------------+            |  |
         +--------------| div6 |<-----| clkout: splitter, divsym |<-----------+--+ tspc /2, CK2 1.2 GHz
               CNT 300  +------+      | (sym /2), outbuf         |----> CLKOUT 600 MHz, 1 pF
                                      +--------------------------+
  bias: IPUMP IVCO IAMP IREG, VMID VLO VHI        vreg: VDDQ for vco buffers, varactor gates, tspc, clkout
```

## Results

Every figure below comes from `signoff run signoff/voltquietclock.toml` in CI on a clean clone of commit 249172b with an empty HOME (`.ci/run`, no error in its log; run folders `build/signoff/voltquietclock/spec/BENCH/CORNER`). The clkout block is its extracted layout (capacitance only, fingers merged) in every bench that holds it, marked extracted below. Every other block is its schematic with kit devices, junction areas and estimated wire loads. Rows marked model come from the edge-by-edge loop model, fitted at each corner by the model bench's own block runs, with the pump's measured charge curve in place of its DC current. The verdict was SIGNOFF OPEN: 52 of the spec check's 61 items passed, and the nine open rows are all on `signoff/pending`: the eight rows of the fractional mode, which is not built yet, and VHIGH's offset under mismatch, where one of ten samples gave no trip point. The three planted faults (`ldet_dn_on_ref_strobe`, `lpf_c1_one_plate`, `fifth_step_wrong_neighbour`) were each caught. The same CI run gave SIGNOFF PASS for the drawn block alone (`signoff run signoff/clkout.toml`, under Drawn block). `doc/datasheet.md` gives every row at every corner from the later CI run of fbf3b9c.

| Row | Source | Limit | typ | slow | fast | skew_sf | skew_fs | Status |
|---|---|---|---|---|---|---|---|---|
| lock_typical, lock_corners: REF to FB at the PFD's flops over the last 20 cycles (ps) | schematic and extracted clkout, loop | at most 25 | 2.00 | 1.28 | 2.44 | | | met |
| lock_count: core-clock cycles off 120 | schematic and extracted clkout, loop | 0 | 0 | 0 | 0 | | | met |
| model_agreement: model against the loop run (%) | model, and schematic with extracted clkout, loop | at most 20 | 0.85 | 4.72 | 7.91 | | | met |
| power in lock, 1 pF load included (mW) | schematic and extracted clkout, loop | at most 36 | 12.49 | | | | | met |
| supply_jitter: 20 mV at 20 MHz on VDD, against the ideal clock (ps peak to peak) | schematic and extracted clkout, ripple | at most 12 | 7.110 | 7.744 | 6.652 | | | met (stretch 6: missed) |
| supply_jitter_floor: the quiet 100 ns before the ripple, against the ideal clock (ps) | schematic and extracted clkout, ripple | at most 1 | 0.137 | 0.198 | 0.138 | | | met |
| vco_low: lowest tank frequency (GHz) | schematic (splitter as the TSPC's load), vco | at most 2.34 | 2.233 | 2.168 | 2.294 | 2.243 | 2.231 | met |
| vco_high: highest tank frequency (GHz) | schematic, vco | at least 2.46 | 2.578 | 2.525 | 2.621 | 2.602 | 2.573 | met |
| band_overlap: least overlap of adjacent bands (%) | schematic, vco | at least 30 | 65.3 | 63.4 | 64.0 | 68.2 | 63.9 | met |
| bandwidth at 97.5 / 100 / 102.5 MHz, from the pump's slope near lock (MHz) | model | 1 to 3 | 1.77 / 1.86 / 1.94 | 1.96 / 2.02 / 1.96 | 1.43 / 1.24 / 1.56 | 1.98 / 2.04 / 2.11 | 1.63 / 1.25 / 1.31 | met |
| phase_margin, worst of the three (deg) | model | at least 50 | 59.67 | 61.48 | 55.96 | 60.91 | 58.81 | met |
| lock_time: cold start from 0 V with the logic, worst of the three (us) | model and RTL | at most 20 | 16.4 | 16.4 | 16.4 | 16.4 | 16.4 | met |
| reference_spur, worst of 0.40 / 0.60 / 0.80 V (dBc) | schematic, pump | at most -40 | -103.2 | -99.2 | -104.0 | -101.3 | -101.6 | met |
| reference_spur_mismatch: 10 seeds at typ, worst (dBc) | schematic, pump | at most -40 | -98.7 | | | | | met |
| duty: core clock at 1 pF (%) | extracted clkout, duty | 48 to 52 | 49.74 | 50.42 | 50.05 | 50.50 | 49.91 | met |
| duty_mismatch: 20 seeds at typ, mean less and plus 3 sigma (%) | extracted clkout, duty | 48 to 52 | 48.91 / 50.51 | | | | | met |
| duty_mismatch_corners: 10 seeds, mean less and plus 3 sigma (%) | extracted clkout, duty | 48 to 52 | | 49.70 / 51.38 | 49.60 / 50.61 | | | met |
| duty_mismatch_cold (own row): 10 seeds at slow and -40 C (%) | extracted clkout, duty | 48 to 52 | | 48.39 / 50.05 | | | | met |
| logic_bench, logic_cases: failed and run cases | RTL in Icarus against the model | 0, at least 6 | 0 of 37 | | | | | met |
| random_jitter (estimate): 10 kHz to 50 MHz (ps rms) | estimate from schematic device noise, shaped by the model, jitter | at most 1.5 | 1.405 | | | | | met (stretch 1.2: missed) |
| logic_setup_slack, logic_hold_slack (ns), logic_route_violations | routed logic, OpenROAD and OpenSTA at the slow and fast Liberty corners, flow | at least 0, at least 0, 0 | 0.630, 0.085, 0 | | | | | met |
| device_stress (own row): devices past the kit's limits at 1.26 V | schematic, stress | 0 | 0 | 0 | 0 | 0 | 0 | met |
| ck2_duty_low, ck2_duty_high (own rows): CK2 high time over the bands (%) | schematic, vco | 47 to 53 | 50.15 / 50.47 | 49.70 / 50.74 | 50.04 / 50.26 | 50.32 / 50.65 | 49.18 / 49.66 | met |
| lock_detect_both_signs (own row): LDET readings wrong | schematic, ldet | 0 | 0 | 0 | 0 | 0 | 0 | met |
| ldet_threshold, ldet_threshold_least (own rows): lock-detect threshold, worse and better sign (ps) | schematic, ldet | at most 50, at least 15 | 31 / 31 | 43 / 43 | 25 / 19 | 31 / 31 | 37 / 31 | met |
| release_vctrl_min, release_vctrl_max (own rows): VCTRL after release (V) | model | 0.40 to 0.80 | 0.526 / 0.631 | 0.553 / 0.709 | 0.505 / 0.678 | 0.500 / 0.677 | 0.488 / 0.570 | met |
| landing_offset (own row): cold start from 0 V, locked VCTRL from VMID, worst of the three (band steps) | model | at most 0.5 | 0.235 | 0.276 | 0.384 | 0.399 | 0.334 | met |
| override_release_vctrl (own rows): VCTRL at release after a band override from 0 V (V) | model | 0.40 to 0.80 | 0.583 | 0.535 | 0.623 | 0.553 | 0.551 | met |
| drift_vctrl_min, drift_vctrl_max (own rows): VCTRL at the other end of -40 to 125 C after a lock at one end, with re-centring (V) | schematic tank runs and the fit, drift | 0.40 to 0.80 | 0.554 / 0.717 | 0.430 / 0.687 | 0.530 / 0.7285 | 0.477 / 0.641 | 0.510 / 0.658 | met |
| vwin_low_offset, vwin_high_offset (own rows): window comparator trip points less VLO and VHI (mV) | schematic, vwin | -15 to 15 | 0.62 / -0.71 | 0.44 / -0.47 | 1.57 / -1.45 | 0.01 / 0.16 | 0.89 / -0.66 | met |
| vwin_low_offset_mismatch (own row): 10 seeds at typ, mean less and plus 3 sigma (mV) | schematic, vwin | -15 to 15 | -13.21 / 13.88 | | | | | met |
| vwin_high_offset_mismatch (own row): 10 seeds at typ (mV) | schematic, vwin | -15 to 15 | sample 5 gave no trip point | | | | | unmet, open |
| startup_ready (own rows): ready after EN, and at slow and -40 C (us) | schematic and extracted clkout, startup | at most 3.06 | 2.05 | 2.51, 2.39 at -40 C | 1.63 | 2.04 | 2.27 | met |

Since that run the window comparator and band-step re-centring have been taken out (their rows above record 249172b only), the drift row judges the VCTRL shift with the band held (`drift_shift`, now from the model bench), the model bench judges bandwidth and phase margin at the landing, 50 mV either side and where each landed band rests once held to the other end of -40 to 125 C, a loop run at fast holds the band found at 125 C at -40 C, and lock time and the cold-start rows come from the coldstart bench. The CI run of this tree is recorded in `signoff/pending` (ci_time).

The quiet window is read against the ideal clock (the reference's period over six, its mean alone removed), after 0.6 us of settling from REF and FB in step; the loop drifts by -0.12 / +0.43 / -0.32 ppm over it at typ / slow / fast. In earlier runs the floor read 1.98 ps at slow after 1.2 us, with the loop following a relaxation of several microseconds. It was the bench's start, not the loop: the held runs handed the quiet rail's source gate on at an instant near the bottom of its ripple at CK2, so each run of the chain started it lower, and the REF source's edges lost their tenths of a picosecond past 1 us. The held runs now take the rail from each run's own operating point and the source keeps 1 fs (`doc/failures.md`, ripple bench).

Further figures of the same run:

| Figure | typ | slow | fast | skew_sf | skew_fs |
|---|---|---|---|---|---|
| gain at 0.6 V, band nearest 2.4 GHz (MHz/V, vco) | 163 | 168 | 146 | 174 | 158 |
| pushing at DC through the quiet rail (MHz/V, vco) | -181 | -172 | -171 | -200 | -171 |
| capacitance of the varactors on VCTRL (pF, vco) | 0.832 | 0.606 | 0.757 | 0.673 | 0.844 |
| gain lag 100 ns after a 20 mV step (%, vco) | 0.19 | 0.10 | -0.05 | -0.09 | 0.08 |
| pump net charge at 0.40 / 0.60 / 0.80 V, in phase at the pins (fC, pump) | -0.03 / -0.17 / 0.08 | 0.12 / -0.11 / 0.04 | 0.03 / -0.06 / 0.15 | 0.00 / -0.11 / 0.18 | -0.13 / -0.16 / 0.06 |
| pump charge curve's slope near lock at 0.60 V, pump bench's deck (uA) | 40.9 | 37.6 | 44.0 | 44.1 | 37.0 |
| pump gain the model's linear figures use at 100 MHz, model bench's deck (uA) | 46.35 | 44.60 | 49.53 | 49.75 | 39.74 |
| loop: band, preset lock voltage (V) | 7, 0.605 | 4, 0.579 | 10, 0.622 | | |
| loop: tank's start offset from its held frequency (MHz) | -0.105 | -0.228 | 0.049 | | |
| loop: gap at the ports (ps) | 23.9 | 33.7 | 14.1 | | |
| loop: devices in the whole deck | 346 | 346 | 346 | | |
| loop bench wall time in CI, with every other bench beside it (min) | 37.7 | 37.9 | 39.3 | | |
| ripple bench wall time in CI, likewise (min) | 39.9 | 43.3 | 45.6 | | |

The loop run starts from a 250 ps error at the pins, and over its last 20 reference cycles REF and FB stand within 2.5 ps of each other at the PFD's flops at every corner. The pump's switches reach VCTRL through a 1 kOhm, 0.2 pF low-pass, because the varactors leave about 57 mV of ripple at twice the tank frequency on VCTRL, and its phase at the pump's edges otherwise shifted the net charge by up to 0.6 fC a cycle, a static offset of 18 ps (`doc/failures.md`, static phase offset). With the pump's measured charge curve in the model, its replay of the same start follows the loop within 0.85% at typ, 4.72% at slow and 7.91% at fast (15.98% at fast with the DC current, in the CI run of f338f73). The pump delivers 7 to 30% less charge per unit of phase than its DC current; `doc/failures.md` (charge pump) traces part of it to the charge that the switch pairs' common nodes take during a pulse and return to DUMP after it. The bandwidth at 100 MHz stays at 1.24 MHz at fast and 1.25 MHz at skew_fs with that loss, above the 1 MHz floor. With 20 mV at 2 MHz instead of 20 MHz, near the loop bandwidth, `make ripple-2mhz` read 47.6 ps peak to peak at typ in an earlier state (schematic, outside CI), because the varactor bias follows VDD at DC; no row covers that frequency. Random jitter is an estimate from device noise and simulated sensitivities (the jitter bench), and the noiseless runs above say nothing about it.

The run took 101.1 minutes of wall time on 8 cores and 651 CPU-minutes of user time (`signoff/pending`, ci_time).

## Getting started

On a fresh machine of this project's kind (ngspice, Icarus Verilog, Yosys, the IHP kit under `$PDK_ROOT` and `signoff` installed), each of these makes its own Python environment in `build/venv` first:

```
make loop
make test
```

The first runs the closed loop on transistors at the typical corner and prints its figures (under half an hour). The second is the test command: the unit tests of the measurement code, the model and the logic bench's figures, then the two sign-off runs side by side, `signoff run signoff/voltquietclock.toml` and `signoff run signoff/clkout.toml`, after `make layout` and `make extract` have drawn and extracted the clkout block. `.ci/run` does the same and prints the open items and each bench's wall time.

The project needs `signoff`, the sign-off command installed on the machine. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one block a file, and the parents `pll.sp` and `clkout.sp` |
| bench | `pll_bench.py`, the one entry of every command bench, with each mode's decks in a module of its own (`vco_bench.py`, `loop_bench.py`, `ripple_bench.py`, `pump_bench.py`, `model_bench.py`, `coldstart_bench.py`, `duty_bench.py`, `ldet_bench.py`), the model's temperature ramp (`temperature_ramp.py`), the measurement code, the runs kept by what they simulate (`deck_cache.py`), block decks in `blocks`, behavioural blocks in `behavioural` and the loop's settling chain in `settling_chain.sp` |
| model | the edge-by-edge loop model, its linear figures, the fits from block runs, the agreement measure and the pulse-width estimator of the output buffer |
| layout | the gdstk script of the drawn clkout block (`make layout`), and the finger merge of its extraction for the loop's decks (`make extract`) |
| rtl, tb | the control logic and its cocotb testbench, closed around the model |
| flow | the OpenROAD flow configuration, SDC and timing script of the control logic (`make flow`) |
| crossings | the configuration and script of the short benches at the specification's crossings (`make crossings`), outside CI |
| tables | gm/ID and inverter delay tables with their generator (`make tables`) |
| signoff | the two configurations (the loop in `voltquietclock.toml`, the drawn block alone in `clkout.toml`), the copied limits and the pending list |
| doc | the datasheet and its table generator, the crossings record, design review table, failure notes, plots and their generators |
| tests | unit tests, their inputs in `tests/cases` and the planted faults in `tests/faults` |

## Benches

`bench/pll_bench.py MODE` serves every transistor bench. It reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, simulates in its own folder under `$SIGNOFF_DIR`, keeps one maximum time step for each ngspice run and fails when a simulation or a measurement fails.

| Bench | What it runs |
|---|---|
| loop | band from the oscillator deck, then held runs of the whole deck at the loop's step (VCTRL held, PFD off) for the lock voltage and the tank's state at a peak of the coil current (the quiet rail and the bias from each run's own operating point), started from the corner's stored lock state in `bench/lock_states.json` where it is of the same band and from a 250 ns run from rest otherwise, then two runs in place of one settling run of the whole transistor deck, which took about an hour a corner beside the other benches. The whole transistor deck runs 0.3 us from those presets with REF and FB started in step at the pins, and its last 20 reference cycles give the lock error, count and power. The settling from a 250 ps phase error runs 1.6 us with the oscillator and dividers behavioural (`bench/settling_chain.sp`, the oscillator tuned by the model's table of the band, started at the model's lock voltage) and the detector, pump, filter, bias and rail on transistors, and the model replays the same start for `model_error_pct`. The fit of the model bench runs beside the first. At -40 C (fast) a single settling run of the whole transistor deck runs beside them, in a thread of its own, with the band that the oscillator deck's search finds for 102.5 MHz at 125 C held at -40 C: the band's curve at -40 C gives where its held runs start and their planned gain, the held runs close in at 102.5 MHz, and 1.6 us from those presets and a 250 ps phase error give `held_lock_error_ps`, `held_lock_drift_ps` (the error's move over the last 20 cycles, from the line through them) and `held_count_error`, with no model replay |
| ripple | the whole deck at the loop's step (50 a cycle), preset in lock from its own held runs on the 1 Ohm supply, started as in the loop bench from the corner's stored lock state on that supply or from rest, 0.6 us of settling with REF and FB started in step at the pins, 100 ns quiet, then two periods (100 ns) of 20 mV peak-to-peak at 20 MHz on VDD through 1 Ohm. Both windows are read against the ideal clock whose period is the reference's over 6, with only its mean removed (`quiet_ps`, `sij_ps`). Beside them it prints the quiet window about a least-squares line (`quiet_line_ps`), its drift (`quiet_drift_ppm`) and the REF-to-FB gap of every cycle (`gaps.txt`). `VQC_RIPPLE_STEPS=100` runs the same bench at twice the steps, and `VQC_RIPPLE_SETTLE_US` with another settling time |
| vco | every band with VCTRL stepped from 0.40 to 0.80 V in one run through the TSPC at 50 steps a cycle, with the TSPC's division and CK2's high fraction checked in every read window, then at the band nearest 2.4 GHz a 750 ns run for start-up drift, gain lag, gain and VCTRL capacitance, and pushing at VDD +-10 mV |
| pump | PFD, pump, buffer and filter on transistors with VCTRL held at 0.40, 0.60 and 0.80 V: net charge with REF and FB in phase at the pins, the zero-charge phase, the net charge per cycle against REF-to-FB offset out to 300 ps of each sign with its slope near lock, and the reference spur through the filter and the tuning gain |
| model | the block runs that the linear loop needs at the corner: the bank at 0.6 V for the band the search picks at 97.5, 100 and 102.5 MHz, those bands at nine points from 0.40 to 0.80 V, the gate lag and VCTRL capacitance from a step, the filter, the divider delay, the reset pulse and sampling delay, and the pump's net charge per cycle within 25 ps of lock at 0.40, 0.60 and 0.80 V. It prints bandwidth and phase margin at each reference at the landing and 50 mV either side. Then it holds each reference's band from one end of -40 to 125 C to the other, both ways, with only the header's temperature changed: the bank at 0.6 V picks the band at the search's end (the corner's own fit where that end is the corner's temperature) and the band runs at nine points from 0.40 to 0.80 V there for its landing, then at the other end it runs from 50 mV past the landing in nine 50 mV steps towards the side it moves to. Where that curve reaches the target the bench takes the gain from its spline, VCTRL's capacitance from the step's charge, the pump's slope near lock from a charge curve at that VCTRL and the filter at that temperature, with the corner's own gate lag and delays, and prints bandwidth and phase margin there (for example `phase_margin_deg_102p5_held_125_m40`, found at 125 C and held at -40 C). Every one of the fifteen is printed also under `bandwidth_mhz` and `phase_margin_deg`, so the rows judge them all, and `drift_shift_v` is the largest move of VCTRL from its landing over the six held places. The nine landing margins are printed again under `phase_margin_landing_deg`, whose row at typ the planted fault `lpf_c1_one_plate` is aimed at, because the held places miss `phase_margin` at fast without the fault. The fault reruns the bench at typ alone |
| coldstart | the block runs of the whole model (the bands at 0.40 to 0.80 V in 50 mV steps, pump currents over and past the window, the charge curve out to 300 ps of each sign, the LDET threshold, the three presets held through vsel from a logic-level HOLD, the hold flop's delay and the feedback divider's release at five phases of CNT), then one cocotb session of the logic against that fit: the three cold starts and the cases that depend on the loop (band ends, search failure, dead pump, loss of lock, the band override written while locked and held through a cooling ramp at 102.5 MHz) |
| duty | TSPC driven at 2.4 GHz through a kit buffer, then the extracted clkout block (splitter, symmetric divider and output buffer) into 1 pF, with the feedback divider on QB. Beside the simulated duty it prints the pulse-width estimate through the output buffer from each stage's measured delays and edges |
| ldet | the PFD's lock-detect samplers with REF 2 ns ahead, FB 2 ns ahead and both in step, then a sweep of 10 to 58 ps of each sign for the threshold |
| stress | the oscillator with the TSPC, the clkout block and div6 at band codes 0 and 15 and VCTRL 0.40 and 0.80 V, and the PFD, pump, buffer and filter with phase steps, all with the kit's safe-operating check on (`SWSOA = 1`), counting the devices past a limit after the oscillator has settled. A device driven past its limit on purpose beside the deck proves the check is on |
| startup | from EN with every block at rest: bias and quiet rail on transistors to 40 us, then the whole oscillator and dividers in 25 ns windows started from the rails' state, with the instants found by bisection. It prints when VDDQ is within 1% of its final value, when the tank's amplitude has settled and when CNT counts within one count of 384 |
| jitter | the random-jitter estimate at typ: the tank's impulse sensitivity from charge kicks at 200 steps a cycle, `.noise` of the tank frozen at 16 phases of its cycle and of the pump, filter, quiet rail, bias, varactor gate network and divider buffers, each shaped by the model's loop transfer and integrated from 10 kHz to 50 MHz at the core clock |
| logic | `tb/logic_bench.py`: the cocotb cases of the control logic in Icarus against the model, and the reset test |
| flow | `flow/flow_bench.py`: the control logic through the stock OpenROAD flow (`flow/run_flow.sh`), then OpenSTA on the routed block at the slow and at the fast Liberty corner, each alone, with a 5% derate |

The stored lock states are what earlier loop and ripple runs at typ, slow and fast ended on, each on its own supply resistance. A held run from one takes about a minute where the band search's settling run from rest takes seven, and a state that no longer holds (another band, other tank nodes, or no lock within three held runs) sends the bench back to the run from rest, which it prints as `preset_from_stored = 0`. After a change to the oscillator, its rail or the dividers, `make lock-states` runs the loop and ripple benches up to their presets at the three corners, six runs side by side, and writes the table again.

The model, coldstart, loop and jitter benches fit the loop at a corner from the same block runs (`model_bench.fit_runs`). `bench/deck_cache.py` keeps each transient run of a tree under `build/deck_cache` (or `VQC_DECK_CACHE`, which the Makefile sets for every sign-off run and so for the planted faults' reruns), keyed by the deck less its title and includes, the corner's header, the simulator's start-up file, the kit's standard cells and the text of every subcircuit the deck reaches. A bench that asks for a run already made, or being made, by another bench reads its waveforms instead of simulating it again, and a run folder read that way holds `deck_cache.txt`. A failed run is never kept, and a change to any block a deck reaches gives it another key.

`make loop-behavioural` runs the loop bench's sequence on behavioural blocks (XSPICE oscillator and dividers) in a few minutes, without the model replay, and any block can be swapped back with `--behavioural`. The block decks in `bench/blocks` are design aids for one block at a time (`python3 bench/run_block.py DECK --corner typ`); their figures are not sign-off figures.

## Control logic

`rtl/vqc_ctrl.sv` runs on REF. With `en` it raises `hold` with `vset` at VMID and the PFD off, waits 314 reference cycles (`STARTUP_CYCLES`, 3.06 us at 102.5 MHz), which the start-up bench holds against the quiet rail's slowest start (2.55 us at slow), and then searches the bank MSB first, counting CNT over 128 reference cycles a step (384 counts nominal) and over 256 cycles on the last step. A fifth step counts the other band of the pair that brackets the target and keeps the closer one. An end band (code 0 or 15) whose VMID count falls short of the target is counted again while VCTRL moves to VHI or VLO. C1 follows the new preset with a time constant near 0.9 us and only moves towards it, so a first count 58 cycles after the move that already reaches the target releases the loop. Otherwise the band is counted once more from 320 cycles after the move, and a count still on the wrong side raises `search_fail`. The band the search keeps is applied in `S_PRESET` with HOLD still high, and 16 cycles later the loop is released: HOLD falls and the PFD is enabled on the same REF edge, and `div6`, whose divide-by-3 waits while HOLD is high, restarts so that FB's first edge lands within about half a CNT period of the next REF edge. `locked` rises after 64 clean LDET cycles and a count within one of 384, and `lock_lost` is armed once `locked` has been seen.

The band changes only while `hold` is high, on every path, and is never stepped with the loop closed: a step of 0.68 to 0.95% of the tank frequency throws the core clock by 0.85 to 1.6 ns against the ideal clock (doc/failures.md, band steps with the loop closed). The bank takes its code from the sequencer's own register, set only in the wait, the search and `S_PRESET`. A write of BAND_OVR with the override on, or a change of the override enable, while the search runs or the loop is released, tracking or locked, raises `hold` with `vset` at VMID, turns the PFD off and drops `locked` on the REF edge that takes the write. With the override on, the new band is applied after 320 reference cycles (`RELOCK_CYCLES`), once C1 has come back from the old lock voltage to within 7% of its way to VMID at the slowest hold path, and the loop is released from `S_PRESET` 16 cycles later as after a search. With the override cleared, the search runs again from hold. `div6` restarts as HOLD falls, and `locked` rises again after 64 clean LDET cycles and a count within one of 384. A write during the wait starts it again, the start-up wait at its own length. A BAND_OVR write with the override off only stores the code. In the model with the nominal table, a BAND_OVR write by one relocks 6.1 us after the write, a write of 0 in 5.8 us and clearing the override in 13.2 us (logic cases `override_write_by_one`, `override_write_zero` and `override_enable_off`, run folder build/try/ovr1, commit 806f3aa), against the 20 us lock-time limit.

The band stays where the search or the override put it from -40 to 125 C. With the varactor gates still biased from VDDQ the held band needs 0.14 to 0.35 V more or less VCTRL at the other end of that range, which the model bench's held places, the drift row `drift_shift` (0.03 V) and the held-band loop run judge and `signoff/pending` carries until the varactor bias comes from the reference `spice/vref.sp` (built and measured in its block deck `bench/blocks/vref.sp`, not yet wired into the oscillator; doc/failures.md, reference wired into the oscillator). At fast a band found at 125 C and held at -40 C keeps under 32 degrees of phase margin, or cannot reach its target at all, so the loop can lose lock as the die cools (doc/failures.md, a band held from one temperature end to the other). The ramp below moves the tank by the row's bound, which is what the loop will see once that bias is in. The logic case `temperature_ramp` locks at 100 MHz on the nominal model and then moves the tank down by the landing's gain times 0.03 V over 100 us, as the die heats from -40 to 125 C, and back over 100 us. `locked` stays high, `lock_lost` never rises, and the core clock's error against the ideal clock (its period the reference's over 6, mean removed) reads 2.81 ps peak to peak against 12 ps (model, run folder build/try/logic_bench1, commit 806f3aa). `override_cooling_ramp` holds the override band at 102.5 MHz while the tank rises by the same bound as the die cools, and the fitted cases run it at every corner. `bench/temperature_ramp.py` runs the same ramp in the model alone at 97.5, 100 and 102.5 MHz, with the logic's loss-of-lock rules applied to the model's LDET and count, for the coldstart bench: 2.73 to 2.87 ps on the fit in `tests/cases/model_fit_typ.json`, in 60 s of CPU (model, build/try/ramp_fit_typ.log, commit 806f3aa).

| Port | Direction | Meaning |
|---|---|---|
| `clk_ref`, `clk_cnt` | in | REF and CNT |
| `rst_n` | in | asynchronous reset, released synchronously |
| `ldet` | in | PFD lock-detect sample, synchronised |
| `en`, `hold`, `vset[1:0]`, `band[3:0]`, `pfd_en` | out | to the bias, preset selector, filter, bank and PFD |
| `locked`, `lock_lost`, `search_fail` | out | status |
| `reg_addr[2:0]`, `reg_wdata[7:0]`, `reg_we`, `reg_rdata[7:0]` | in, out | register port on `clk_ref` |

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 restart (self-clearing), bit 2 band override |
| 1 | BAND_OVR | band used when override is set |
| 2 | STATUS | bit 0 locked, bit 1 lock_lost (sticky), bit 2 search_fail, bits 6:4 state |
| 3 | BAND | band chosen by the search |
| 4, 5 | COUNT | last count, low and high byte |

`vset` selects VMID (00), VLO (01) or VHI (10) through the preset selector `spice/vsel.sp`, two series transmission gates a preset between the bias ladder and the filter's hold switches. The coldstart bench reads the three presets through it at each corner, and the time constant with which C1 charges to VMID in hold (926 ns at typ, 1181 ns at slow, from 0.3 V), and the model holds VCTRL with that time constant.

A cold start begins with VCTRL and C1 (22 pF) at 0 V. Because `hold` rises with `en`, C1 charges through the ladder, the preset selector and its hold switch during the start-up wait, on the search path and the band-override path alike, and the first count sees VCTRL within a few tens of millivolts of VMID. The model's cold start begins at 0 V and follows the fitted hold time constant. In the model bench against the fit of commit bbf7cb0 the cold starts at 97.5, 100 and 102.5 MHz lock at most 0.235 band steps from VMID at typ, 0.276 at slow and 0.384 at fast (`landing_offset_steps`, model), and a band override from a cold start releases the loop with VCTRL at 0.583 V at typ, 0.535 V at slow and 0.623 V at fast.

The logic goes through the kit's stock OpenROAD flow by `flow/run_flow.sh` (`make flow`), with REF at 102.5 MHz and CNT at 330 MHz (the top band's highest tank frequency at fast, 2.62 GHz, over 8). The clocks are asynchronous, and each crossing is bounded by one period of its capturing clock without a hold check: the count window into CNT, the done toggle and the held count back into REF, LDET into its synchroniser, and the reset's release in CNT. The routed logic has 1205 standard cells (fill excluded) and 17,950 um2 of cell area at 44% utilisation of a 40,870 um2 core, with 150 flip-flops. The flow bench times the routed block at the slow and the fast Liberty corner one at a time with a 5% derate, from the flow's single nominal extraction: worst setup slack 0.430 ns (slow, the CNT counter's carry chain), worst hold slack 0.092 ns (fast, the registered read data to its port), and no detailed-route violation (`python3 flow/flow_bench.py --out build/flow`, commit 52c2c5d).

## Drawn block

The clkout block (phase splitter, symmetric divide-by-2 and output buffer) is the one drawn layout. `layout/clkout.py` draws its 32 transistors and their wiring directly in gdstk, with the schematic's widths, lengths and finger counts. The two latches are mirror images, CLKN and CLKP run on adjacent tracks of equal length (7.94 and 7.91 fF extracted), Q runs beside QB and away from the clocks, and the supply rails are Metal1 to Metal3 stacked 6 um wide for the last stage's 30 mA peak. The last stage's PMOS sit in their own n-well on VDD and every other PMOS on VDDQ. The block is 1806 um2.

`signoff/clkout.toml` judges the block alone: DRC, LVS, extraction (capacitance only) and the duty row on Magic's extracted netlist at five corners. Its planted fault `slave_clock_swapped` draws the slave latch on the master's clock phases and is caught by LVS. In `signoff/voltquietclock.toml` the same extraction replaces the three schematic blocks in the duty, loop, ripple, model and coldstart benches, while the vco and pump benches load the TSPC with the splitter's schematic alone. Magic gives each finger as its own device (138 for 32), which would add about 40% to the whole deck's time a point, so `layout/fingers.py` merges the fingers back into multi-finger devices for those benches (`make extract`); the merged netlist keeps all of Magic's wiring capacitance and matches the schematic in LVS.

Duty bench figures at each corner. The schematic figures come from `signoff sim signoff/voltquietclock.toml duty --schematic` on the same commit, and the extracted ones from the CI sign-off run of `signoff/clkout.toml` (Magic's netlist, run folders `build/signoff/clkout/spec/duty/CORNER`). The estimate is the pulse-width estimator of the output buffer (`model/pulse_width.py`), from each stage's measured delays and 20-80% edges with the inverter pulse-width equations of "A CMOS divide-by-2 frequency divider with high stability of the output duty cycle", Section II.A.

| Figure | Netlist | typ | slow | fast | skew_sf | skew_fs |
|---|---|---|---|---|---|---|
| duty at 1 pF (%) | schematic | 49.67 | 50.20 | 49.97 | 50.59 | 49.77 |
| | extracted | 50.10 | 49.23 | 50.29 | 51.04 | 50.24 |
| duty estimate through the buffer (%) | schematic | 49.86 | 50.38 | 50.10 | 50.58 | 50.18 |
| | extracted | 50.29 | 49.50 | 50.41 | 50.98 | 50.77 |
| Q to CLKOUT delay (ps) | schematic | 252.0 | 350.1 | 185.8 | 279.0 | 290.5 |
| | extracted | 255.4 | 370.3 | 184.3 | 284.5 | 295.0 |
| CLKOUT rise / fall, 20-80% (ps) | schematic | 50.3 / 40.4 | 70.4 / 56.6 | 36.2 / 30.0 | 49.0 / 44.5 | 62.8 / 47.8 |
| | extracted | 53.0 / 43.4 | 74.7 / 61.3 | 37.9 / 31.8 | 51.8 / 47.8 | 66.2 / 51.3 |

The estimate lies within 0.53% of the simulated duty and above it at every corner but skew_sf, because the equations take each edge as a straight ramp and the third stage's rising edge is not one. With the fingers merged, as the loop's benches simulate it, the block is faster than either (219.8 ps from Q to CLKOUT and a duty of 50.03% at typ in the same CI run's duty bench of `signoff/voltquietclock.toml`), because the kit divides the gate fringe capacitance by the finger count of one device and drops the schematic's pre-layout overlap allowance on extracted devices; `doc/failures.md` has the numbers.

## Plots

`doc/plots.py` made these from the CI run of fbf3b9c that `doc/datasheet.md` names (`python3 doc/plots.py build/signoff/voltquietclock/spec`). The tuning curves come from the schematic; the lock transient shows the loop bench's settling run at typ, with the behavioural oscillator and dividers, beside the model's replay of the same start.

![Tuning curves](doc/tuning.png)

![Lock transient at typ](doc/lock.png)

![Cold start at typ](doc/cold_start.png)

`python3 doc/phase_noise.py build/signoff/voltquietclock/spec/jitter/typ` draws the phase noise by source from the jitter bench's run at typ of the same CI run (an estimate).

![Phase noise by source](doc/phase_noise.png)

`python3 layout/clkout.py --png doc/clkout_layout.png` draws the layout of the clkout block.

![clkout layout](doc/clkout_layout.png)

## Open items

`signoff/pending` lists every row that is unmet and every part of the specification not finished, each with its reason, and CI prints it. Open now are the varactors' gate stress at the ss_bcs crossing, the pump's residual net charge, the quiet floor's measure against the ideal clock, the long benches not yet run at the crossings, the CI time and the fractional mode's rows. Design failures met so far, with their causes and fixes, are in `doc/failures.md`, and the review of the plan is in `doc/design_review.rst`.

The block decks' own `.control` measures have no unit tests. The measurement code of the benches (`bench/measure.py`, `bench/oscillator_measure.py`, `bench/pump_measure.py`, `bench/netlist.py`), the bench setting (`bench/common.py`), the model and the pulse-width estimator (`model/`), the finger merge (`layout/fingers.py`) and the logic bench's figures (`tb/test_figures.py`) are tested by `tests/` and `tb/test_figures.py`.
