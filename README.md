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

RESULTS_TABLE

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
