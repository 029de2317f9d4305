# voltquietclock

voltquietclock is a 600 MHz core-clock PLL for a many-core accelerator on IHP SG13G2 at 1.2 V. An LC oscillator runs at 2.4 GHz and is divided by 4, and the last divide-by-2 is a symmetric static divider that sets a 50% duty cycle without trim. The oscillator's tail source sits at the top and every stage between the tank and the last output inverter runs from a quiet local rail, because the PLL shares its supply with the switching cores it clocks.

```
              +-----+   UP/UPB   +----+        +-----+       +-----------------+
 REF 100 MHz->| pfd |----------->| cp |--VCTRL-| lpf |------>| vco + coil      |--CKV 2.4 GHz
         +--->|     |   DN/DNB   |    |<-DUMP->|cpbuf|       | 16 bands        |
         |    +-----+--LDET      +----+        +-----+       +-----------------+
         |                                                           |
         |  FB 100 MHz  +------+  QB  +--------------------------+   | CKV
         +--------------| div6 |<-----| clkout: splitter, divsym |<--+ tspc /2, CK2 1.2 GHz
               CNT 300  +------+      | (sym /2), outbuf         |----> CLKOUT 600 MHz, 1 pF
                                      +--------------------------+
  bias: IPUMP IVCO IAMP IREG, VMID VLO VHI        vreg: VDDQ for vco buffers, tspc, clkout
```

## Results

Every figure is from the schematic with kit devices, junction areas and estimated wire loads, made by `signoff run signoff/voltquietclock.toml` in CI (run folder `build/signoff/voltquietclock/spec/BENCH/CORNER`). The loop runs on transistors with the band, dividers, VCTRL and the C1 node preset. Figures that come from the model, the ripple, pump and jitter benches, the logic and the layout do not exist yet and stand on `signoff/pending`.

| Row | Limit | typ | slow | fast | skew_sf | skew_fs | Status |
|---|---|---|---|---|---|---|---|
| vco_low: lowest tank frequency (GHz) | at most 2.34 | 2.234 | 2.171 | 2.292 | 2.247 | 2.233 | met |
| vco_high: highest tank frequency (GHz) | at least 2.46 | 2.580 | 2.526 | 2.624 | 2.601 | 2.580 | met |
| band_overlap: least overlap of adjacent bands (%) | at least 30 | 66.1 | 62.2 | 67.2 | 66.3 | 66.6 | met |
| duty: core clock at 1 pF (%) | 48 to 52 | 49.65 | 50.14 | 49.94 | 50.52 | 49.78 | met |
| duty_mismatch: 20 seeds at typ, mean and 3 sigma (%) | 48 to 52 | 49.60 +- 1.18 | | | | | met |
| lock_typical: REF to FB at the PFD's flops (ps) | at most 25 | 26.4 | | | | | unmet, pending |
| lock_corners (ps) | at most 25 | 26.4 | 21.1 | 49.9 | | | unmet at typ and fast, pending |
| lock_count: core-clock cycles off 120 | 0 | 0 | 0 | 0 | | | met |
| power in lock, 1 pF load included (mW) | at most 36 | 12.5 | | | | | met |
| lock_detect_both_signs: LDET readings wrong | 0 | 0 | 0 | 0 | 0 | 0 | met |

Further figures of the same runs:

| Figure | typ | slow | fast | skew_sf | skew_fs |
|---|---|---|---|---|---|
| gain at 0.6 V, band nearest 2.4 GHz (MHz/V) | 168 | 163 | 164 | 162 | 172 |
| pushing at DC through the quiet rail (MHz/V) | -201 | -192 | -200 | -211 | -203 |
| capacitance of the varactors on VCTRL (pF) | 0.52 | 0.68 | 0.76 | 0.50 | 0.53 |
| loop: band, lock voltage (V) | 7, 0.571 | 4, 0.541 | 10, 0.593 | | |
| loop: gap at the ports (ps) | 48.6 | 51.2 | 65.1 | | |
| loop: devices in the whole deck | 247 | 247 | 247 | | |

The loop locks on transistors at every corner with the right count, but over the last 20 cycles before the step it is still settling: the preset lock voltage lies 30 to 60 mV from where the loop ends up, and the filter's slow pole (about 0.5 us) leaves that visible at 2 us. doc/failures.md records the three attempts. The rows of the loop model, random jitter, reference spur, supply jitter and the logic have no bench yet. Random jitter will be an estimate from device noise and simulated sensitivities when its bench exists, and the noiseless runs above say nothing about it.

## Getting started

On a fresh machine of this project's kind (ngspice, the IHP kit under `$PDK_ROOT` and `signoff` installed), each of these makes its own Python environment in `build/venv` first:

```
make loop
make test
```

The first runs the closed loop on transistors at the typical corner and prints its figures (about 35 minutes). The second is the test command: the unit tests of the measurement code, then the whole sign-off run `signoff run signoff/voltquietclock.toml`. `.ci/run` does the same and prints the open items and each bench's wall time.

The project needs `signoff`, the sign-off command installed on the machine. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one block a file, and the parents `pll.sp` and `clkout.sp` |
| bench | `pll_bench.py` (benches vco, loop and duty), its measurement code, block decks in `blocks`, behavioural blocks in `behavioural` |
| tables | gm/ID and inverter delay tables with their generator (`make tables`) |
| signoff | the configuration, the copied limits and the pending list |
| doc | design review table, failure notes |
| tests | unit tests of the measurement code |

## Benches

`bench/pll_bench.py` serves every bench. It reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, simulates in its own folder under `$SIGNOFF_DIR`, keeps one maximum time step for each ngspice run and fails when a simulation or a measurement fails.

| Bench | What it runs |
|---|---|
| vco | every band at VCTRL 0.40 and 0.80 V through the TSPC, with bias and quiet rail, at 50 steps a cycle; gain and pushing at the band nearest 2.4 GHz; the capacitance the varactors put on VCTRL |
| loop | band search and lock voltage from the whole deck with the PFD off and VCTRL held, an alignment run, then 3.0 us of the whole transistor deck: 250 ps phase error, 2.0 us settling, a 500 ps reference phase step, 1.0 us response |
| duty | TSPC driven at 2.4 GHz through a kit buffer on the quiet rail, then splitter, symmetric divider and output buffer into 1 pF, with the feedback divider on QB |

The same loop sequence runs on behavioural blocks (`make loop-behavioural`, XSPICE oscillator and dividers) in under two minutes, and any block can be swapped back with `--behavioural`.

The block decks in `bench/blocks` are design aids for one block at a time: `python3 bench/run_block.py DECK --corner typ` (see each deck's title for the cells it needs). Their figures are not sign-off figures.

## Plots

`doc/plots.py` made these from the CI sign-off run of the figures above (`python3 doc/plots.py build/signoff/voltquietclock/spec`). Both come from the schematic.

![Tuning curves](doc/tuning.png)

![Lock transient at typ](doc/lock.png)

## Open items

`signoff/pending` lists every row that is unmet or has no bench yet and every part of the specification not built yet, each with its reason, and CI prints it. The main ones are the control logic, the loop model, the pump, ripple and jitter benches, the drawn block, lock at the fast corner and the loop bench's run time. Design failures met so far, with their causes and fixes, are in `doc/failures.md`, and the review of the plan is in `doc/design_review.rst`.

The block decks' own `.control` measures have no unit tests. Only the measurement code of `bench/pll_bench.py` (in `bench/measure.py` and `bench/netlist.py`) is tested, by `tests/`.
