# voltquietclock datasheet

voltquietclock is a 600 MHz core-clock PLL for IHP SG13G2 at 1.2 V. It multiplies a 100 MHz reference by 24 in a complementary LC oscillator at 2.4 GHz and divides the tank by 4, so the core clock drives a 1 pF clock tree at 600 MHz. The last divide-by-2 is a symmetric static divider that sets the duty cycle at 50% without trim. Every stage from the tank to the last output inverter runs from a quiet local rail, because the PLL shares VDD with the cores it clocks. A small control block brings the loop up by itself: after enable it waits for the bias, picks one of 16 oscillator bands by counting against the reference, releases the loop and reports lock.

## Block diagram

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

The phase-frequency detector (pfd) compares REF with the feedback clock FB and steers a 50 uA current-steering charge pump (cp), whose dump branch a unity-gain buffer (cpbuf) holds at VCTRL. The second-order passive filter (lpf) has a 24 kOhm rppd resistor, 22 pF in series and 1.4 pF in total on VCTRL. The oscillator's MOS varactors sit on VCTRL with their gates AC-coupled to the tank, and a 4-bit MIM bank sets the band. A TSPC stage divides the tank by 2, the clkout block divides again by 2 into the output buffer, and div6 gives CNT (tank over 8) for the band search and FB (tank over 24) for the detector. The quiet rail VDDQ (vreg) supplies the varactor gate bias, the oscillator's output inverters, the TSPC and everything in clkout but the last inverter, which runs from VDD to give the tree full swing.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V +-5%, shared with the cores |
| REF | in | reference clock, 97.5 to 102.5 MHz, CMOS levels |
| CLKOUT | out | core clock, REF times 6, 1 pF clock-tree load |
| rst_n | in | asynchronous reset of the control block, released synchronously to REF |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register port, sampled on REF |
| reg_rdata[7:0] | out | register read data, on REF |
| locked, lock_lost, search_fail | out | status, on REF |

Inside the IP the control block drives EN, HOLD, VSET[1:0], the PFD enable and the band code B[3:0] of the analog part, and reads LDET and CNT from it.

## Operation

After reset the PLL is off. Writing enable to CTRL starts the sequence:

1. EN turns on the bias and the quiet rail. The control block waits 314 reference cycles (3.06 us at 102.5 MHz), enough for the quiet rail to come within 1% of its value at every corner and at slow and -40 C. A timer in the quiet rail bypasses its reference filter for the first 3 us, and needs 20 to 40 us with EN low before it acts again, so a quicker re-enable starts more slowly.
2. HOLD ties VCTRL and the filter's series capacitor to VMID (VDD/2) through the preset selector, and the PFD stays off. A binary search, MSB first, counts CNT over 128 reference cycles for each trial band (256 for the last bit), where 384 counts are nominal. A fifth count of the other band of the final pair keeps the closer one.
3. If the search ends on band 0 or 15, that band is counted again with VCTRL held at VHI or VLO, 320 reference cycles after the preset changes. A count still on the wrong side of nominal raises `search_fail` and the PLL stays held.
4. HOLD is released and the PFD enabled on the same REF edge. The feedback divider's divide-by-3 waits while HOLD is high and restarts on CNT, so FB's first edge lands within about half a CNT period (1.7 ns) of the next REF edge. `locked` rises after 64 reference cycles with a clean lock-detect sample and a 128-cycle count within one of 384.
5. Once locked, four lock-detect faults within 16 cycles or a count off by three or more raise `lock_lost` (sticky) and drop `locked` until the loop is clean again.

With band override set, the search is skipped and the band in BAND_OVR is used. Writing restart runs the sequence again from step 1.

## Registers

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read/write | bit 0 enable, bit 1 restart (self-clearing), bit 2 band override |
| 1 | BAND_OVR | read/write | bits 3:0, band used when override is set |
| 2 | STATUS | read | bit 0 locked, bit 1 lock_lost (sticky, cleared by restart or by clearing enable), bit 2 search_fail, bits 6:4 state |
| 3 | BAND | read | bits 3:0, band chosen by the search |
| 4, 5 | COUNT | read | last CNT count, low and high byte |

The state field reads 0 off, 1 start-up wait, 2 search, 3 end-band count, 4 return to VMID, 5 tracking, 6 locked and 7 search failed.

## Operating range

| Parameter | Range |
|---|---|
| Supply VDD | 1.14 to 1.26 V |
| Junction temperature | -40 to 125 C |
| Reference frequency | 97.5 to 102.5 MHz |
| Core clock | 585 to 615 MHz |
| Load | 1 pF clock tree |
| Supply ripple for the supply-jitter row | 20 mV peak to peak at 20 MHz through 1 Ohm |

The corners of the figures below are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives), skew_sf (sf, 1.14 V, -40 C) and skew_fs (fs, 1.26 V, 125 C). `doc/crossings.md` records the short benches at the crossings of those ranges (slow and cold, fast and hot at low supply, and passives against transistors).

## Performance

Every figure comes from a bench of the sign-off configuration and names its bench; the run folders are `spec/BENCH/CORNER` of the run named in the caption. The source column says what the bench simulates. Schematic figures include junction areas and estimated wire loads. The clkout block is its drawn layout, extracted with capacitance only; the loop's benches take it with the fingers merged into multi-finger devices, and the last row is the drawn block alone on Magic's netlist. Rows from the model use the edge-by-edge loop model fitted at each corner by that corner's own block runs. Random jitter is an estimate from device noise and simulated sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- figures table: generated by doc/datasheet_table.py, do not edit by hand -->
Figures of the CI sign-off run of commit c126926 on a clean clone (signoff run of signoff/voltquietclock.toml and signoff/clkout.toml). Three figures at one corner are the three reference frequencies (97.5, 100 and 102.5 MHz), in that order. The logic's and the flow's figures come from one run that no transistor corner bears on, shown under typ.

| Row | Limit | Unit | typ | slow | fast | skew_sf | skew_fs | Bench | Source |
|---|---|---|---|---|---|---|---|---|---|
| Largest reference-to-feedback edge error over the last 20 reference cycles of the loop run (lock_typical) | at most 25 | ps | 3.07 |  |  |  |  | loop | schematic, clkout extracted |
| Lock at each corner of the specification (lock_corners) | at most 25 | ps | 3.07 | 0.93 | 10.42 |  |  | loop | schematic, clkout extracted |
| Core-clock cycles per reference cycle away from 6, over the last 20 reference cycles (lock_count) | at most 0 | cycles | 0 | 0 | 0 |  |  | loop | schematic, clkout extracted |
| Model against transistors on a reference phase step (model_agreement) | at most 20 | % | 5.39 | 2.04 | 9.38 |  |  | loop | schematic, clkout extracted |
| Supply power in lock with the clock-tree load (power) | at most 36 | mW | 12.46 |  |  |  |  | loop | schematic, clkout extracted |
| Peak-to-peak jitter of the core clock under 20 mV, 20 MHz supply ripple (supply_jitter) | at most 12 | ps | 5.9 | 7.599 | 5.854 |  |  | ripple | schematic, clkout extracted |
| The same measure over the quiet window before the ripple starts (supply_jitter_floor) | at most 1 | ps | 0.672 | 0.561 | 0.586 |  |  | ripple | schematic, clkout extracted |
| Supply-induced jitter, stretch goal (supply_jitter_stretch, stretch) | at most 6 | ps | 5.9 | 7.599 | 5.854 |  |  | ripple | schematic, clkout extracted |
| Lowest VCO frequency over bands and the control window (vco_low) | at most 2.34 | GHz | 2.233 | 2.169 | 2.295 | 2.244 | 2.231 | vco | schematic |
| Highest VCO frequency over bands and the control window (vco_high) | at least 2.46 | GHz | 2.58 | 2.527 | 2.624 | 2.604 | 2.576 | vco | schematic |
| Least overlap of adjacent bands (band_overlap) | at least 30 | % | 65.04 | 63.27 | 63.72 | 67.96 | 63.7 | vco | schematic |
| Closed-loop bandwidth at each reference frequency (bandwidth) | at least 1 and at most 3 | MHz | 1.874 / 1.979 / 2.067 | 2.056 / 2.139 / 2.122 | 1.533 / 1.846 / 1.635 | 1.986 / 2.06 / 2.127 | 1.894 / 2.022 / 2.094 | model | model, fitted to schematic block runs |
| Phase margin at each reference frequency (phase_margin) | at least 50 | deg | 61.44 / 61.39 / 61.3 | 60.8 / 60.54 / 60.6 | 58.67 / 59.73 / 59.13 | 61.91 / 61.86 / 61.79 | 60.95 / 60.83 / 60.72 | model | model, fitted to schematic block runs |
| Cold start to lock, band search included (lock_time) | at most 20 | us | 13.88 / 13.53 / 13.2 | 13.88 / 13.76 / 13.2 | 13.88 / 13.53 / 13.2 | 13.88 / 13.53 / 13.2 | 14.75 / 13.53 / 13.2 | model | model, fitted to schematic block runs |
| Reference spur of the core clock (reference_spur) | at most -40 | dBc | -100.5 | -98.52 | -101.5 | -98.72 | -99.46 | pump | schematic |
| Reference spur under pump mismatch (reference_spur_mismatch) | at most -40 | dBc | worst -97.16 of 10 samples |  |  |  |  | pump | schematic |
| Integrated random jitter of the core clock, 10 kHz to 50 MHz (estimate) (random_jitter) | at most 1.5 | ps | 1.276 |  |  |  |  | jitter | estimate: device noise of the schematic, shaped by the model |
| Random jitter, stretch goal (estimate) (random_jitter_stretch, stretch) | at most 1.2 | ps | 1.276 |  |  |  |  | jitter | estimate: device noise of the schematic, shaped by the model |
| Duty cycle of the core clock at the clock-tree load (duty) | at least 48 and at most 52 | % | 50.03 | 49.15 | 50.25 | 51.05 | 50.13 | duty | clkout extracted, fingers merged |
| Duty cycle under mismatch, mean and three sigma (duty_mismatch) | at least 48 and at most 52 | % | 49.33 / 50.64 (3sigma of 20 samples) |  |  |  |  | duty | clkout extracted, fingers merged |
| Failed cases of the logic's self-checking bench and reset test (logic_bench) | at most 0 | cases | 0 |  |  |  |  | logic | RTL in Icarus against the model |
| Cases run by the logic's bench (logic_cases) | at least 6 | cases | 26 |  |  |  |  | logic | RTL in Icarus against the model |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate (logic_setup_slack) | at least 0 | ns | 0.3817 |  |  |  |  | flow | routed logic, OpenROAD |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate (logic_hold_slack) | at least 0 | ns | 0.0941 |  |  |  |  | flow | routed logic, OpenROAD |
| Detailed-route violations of the logic (logic_route_violations) | at most 0 | violations | 0 |  |  |  |  | flow | routed logic, OpenROAD |
| Lock-detect readings that are wrong with REF 2 ns ahead, FB 2 ns ahead, and both in step (lock_detect_both_signs) | at most 0 | cases | 0 | 0 | 0 | 0 | 0 | ldet | schematic |
| Tank frequency over 150 to 200 ns of a run from rest less that over 400 to 450 ns, band nearest 2.4 GHz, VCTRL 0.6 V (vco_drift) | at most 0.5 | MHz | 0.003 | 0.005 | 0.004 | 0 | 0.001 | vco | schematic |
| Duty cycle under mismatch at the slow and fast corners, mean and three sigma (duty_mismatch_corners) | at least 48 and at most 52 | % | 41.38 / 55.01 / 49.62 / 50.79 (3sigma of 10 samples) |  |  |  |  | duty | clkout extracted, fingers merged |
| duty, drawn block alone | at least 48 and at most 52 | % | 50.09 | 49.23 | 50.29 | 51.04 | 50.24 | duty | clkout extracted by Magic, every finger a device |
<!-- end of figures table -->

## Random jitter budget (estimate)

<!-- jitter budget: generated by doc/datasheet_table.py, do not edit by hand -->
Estimate of the CI sign-off run of commit c126926 on a clean clone (signoff run of signoff/voltquietclock.toml and signoff/clkout.toml) at typ (jitter bench, run folder `spec/jitter/typ`), integrated from 10 kHz to 50 MHz at the core clock. Sources add in power, so each share is of the variance.

| Source | Planned (ps rms) | Estimate (ps rms) | Share of the variance |
|---|---|---|---|
| Oscillator: tank, coil, tail source and its reference | 0.2 | 1.00 | 61.8% |
| Charge pump | 0.15 | 0.42 | 11.0% |
| Filter resistor and hold switches | 0.2 | 0.24 | 3.5% |
| Reference path and dividers | 0.1 | 0.14 | 1.2% |
| Bias, through the tail, pump and rail currents |  | 0.59 | 21.6% |
| Quiet rail VDDQ |  | 0.09 | 0.5% |
| Varactor gate network |  | 0.07 | 0.3% |
| Total | 0.35 | 1.28 | |

Free-running, the tank's phase noise reads -70.0, -100.0, -129.5 dBc/Hz at 100 kHz, 1 MHz and 10 MHz from 2.4 GHz in the same run (estimate).
<!-- end of jitter budget -->

ngspice has no periodic noise analysis, so the jitter bench builds the estimate from two kinds of simulation. The tank's impulse sensitivity comes from 32 small charge kicks (10 fC into LP) in one transient at 200 steps a cycle, checked for linearity with a double, a negative and two mirrored kicks, and its DC term is checked against a DC current into LP. The tank is then frozen at 16 phases of its cycle, and `.noise` at each gives every device's noise current into the tank, white at the carrier and flicker at 10 kHz and 1 MHz. The pump, the filter resistor, the quiet rail, the bias, the varactor gate network and the reference and divider buffers get their own `.noise` runs. The loop model at typ shapes each source: the oscillator, the gate network and the quiet rail are high-passed by 1/(1+G), and the pump, the filter resistor, the reference and the feedback divider pass through the closed loop. The divider stages after the loop reach CLKOUT unshaped.

Most of the estimate is flicker noise of the oscillator's tail current. The tail's reference device in the vco carries 72% of the flicker reaching the tank at 10 kHz, and the bias block's PMOS mirror that feeds it another 22%, both multiplied by the 1:40 tail mirror, so the tank's flicker corner lies near 70 MHz. The tank's white noise alone gives 0.12 ps. The estimate leaves out the reference's own phase noise, supply noise from the cores, the correlation between the bias block's paths, the pump's switch charge noise, mismatch and every corner but typ.

## Plots

`doc/plots.py` draws the tuning curves, the lock transient and the cold start from the sign-off run named above, `doc/phase_noise.py` the phase noise by source from the jitter bench's run folder, and `layout/clkout.py --png` the layout.

![Tuning curves](tuning.png)

![Cold start with the control logic](cold_start.png)

![Lock transient from a 250 ps phase error](lock.png)

![Phase noise by source](phase_noise.png)

![clkout layout](clkout_layout.png)

## Limitations

Items that are open in this release are listed with their reasons in `signoff/pending`. The TSPC divides by exactly 2 and the lock detector reads right at every corner and at the crossings of process, supply and temperature that `doc/crossings.md` records, and the duty cycle under mismatch holds 48 to 52% at slow and -40 C. At slow transistors with fast passives and 1.26 V the varactors see 1.61 to 1.62 V from gate to bulk in band 0 at VCTRL 0.80 V, just past the kit's 1.6 V limit, while every CI corner reads none. The pump leaves up to 0.24 fC a cycle of net charge with REF and FB in step. The supply pushes the oscillator by about -180 MHz/V at DC, because the quiet rail follows VDD, so supply noise near the loop bandwidth reaches the core clock (47.6 ps peak to peak for 20 mV at 2 MHz at typ, outside the specification's rows). The cold start and the band search are verified against the loop model with the control logic in Icarus, and the closed loop on transistors starts from preset codes and voltages with a phase error.
