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

| Name | Direction | Supply domain | Use |
|---|---|---|---|
| VDD | supply | VDD | 1.2 V +-5%, shared with the cores; the quiet rail VDDQ is made from it inside |
| VSS | supply | VSS | ground |
| REF | in | VDD | reference clock, 97.5 to 102.5 MHz, CMOS levels |
| CLKOUT | out | VDD | core clock, REF times 6, into a 1 pF clock-tree load; its last inverter runs from VDD, every stage before it from VDDQ |
| rst_n | in | VDD | asynchronous reset of the control block, released synchronously to REF |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | VDD | register port, sampled on REF |
| reg_rdata[7:0] | out | VDD | register read data, on REF |
| locked, lock_lost, search_fail | out | VDD | status, on REF |

Inside the IP the control block and the analog part meet at these signals:

| Name | Direction (from the control block) | Supply domain | Use |
|---|---|---|---|
| EN | out | VDD | turns on the bias, and through its currents the quiet rail and the oscillator |
| HOLD, VSET[1:0] | out | VDD | tie VCTRL and C1 to VMID, VLO or VHI through the preset selector |
| PFDEN | out | VDD | enables the phase-frequency detector at release |
| B[3:0] | out | VDD | oscillator band code |
| LDET | in | VDD | lock-detect sample of the PFD, once a REF cycle |
| CNT | in | VDD | the tank over 8 (300 MHz) from div6, which runs from VDD and takes QB from VDDQ at its input; counted against REF |

## Operation

After reset the PLL is off. Writing enable to CTRL starts the sequence:

1. EN turns on the bias and the quiet rail. The control block waits 314 reference cycles (3.06 us at 102.5 MHz), enough for the quiet rail to come within 1% of its value at every corner and at slow and -40 C when EN has been low for at least the timer's full re-arm time (40.4 us at slow, below). After a quicker re-enable the search can start before VDDQ is within 1% of its value. A timer in the quiet rail bypasses its reference filter for the first 2.2 to 2.8 us. After EN falls it acts again once it has leaked below its inverter's threshold, 6.9 us later at fast, 11.3 us at typ and 20.8 us at slow, and bypasses for its full length only after 13.1, 21.6 and 40.4 us. These timer figures come from the schematic of the bias and the quiet rail in the block deck `bench/blocks/rearm.sp` (commit b73922e, the divider chain's 6 mA switched off with EN). From EN on, HOLD ties VCTRL and the filter's series capacitor to VMID (VDD/2) through the preset selector with the PFD off, so that C1 (22 pF) charges from 0 V during the wait.
2. With VCTRL still held at VMID and the PFD off, a binary search, MSB first, counts CNT over 128 reference cycles for each trial band (256 for the last bit), where 384 counts are nominal. A fifth count of the other band of the final pair keeps the closer one.
3. If the search ends on band 0 or 15 and its count at VMID falls short of the target, the band is counted again while VCTRL moves to VHI or VLO. A count that starts 58 reference cycles after the preset changes and already reaches nominal releases the loop at once, because C1 only moves towards the preset. Otherwise the band is counted once more from 320 cycles after the change, and a count still on the wrong side of nominal raises `search_fail` and the PLL stays held.
4. The band kept is applied with HOLD still high, and 16 reference cycles later HOLD is released and the PFD enabled on the same REF edge. The feedback divider's divide-by-3 waits while HOLD is high and restarts on CNT, so FB's first edge lands within about half a CNT period (1.7 ns) of the next REF edge. `locked` rises after 64 reference cycles with a clean lock-detect sample and a 128-cycle count within one of 384.
5. Once locked, four lock-detect faults within 16 cycles or a count off by three or more raise `lock_lost` (sticky) and drop `locked` until the loop is clean again.

With band override set, the search is skipped and the band in BAND_OVR is used, and the loop is released 16 reference cycles after the same wait with VCTRL held at VMID throughout. Writing restart runs the sequence again from step 1.

The band changes only while HOLD is high and is never stepped with the loop closed. Writing BAND_OVR with the override set, or setting or clearing the override, while the search runs or the loop is released holds VCTRL and C1 at VMID again with the PFD off and drops `locked`. A new override band is applied after 320 reference cycles and the loop is released as in step 4, and a cleared override runs the search again from step 2. The loop relocks within the 20 us lock-time limit of the write. A BAND_OVR write with the override clear only stores the code.

The band then stays where the search or the override put it while the die's temperature moves. The varactor gates are still biased from VDDQ, so between -40 and 125 C the tank moves by about one band step, which the held band takes up as 0.13 to 0.35 V of VCTRL. At fast a band found at 125 C needs 0.32 to 0.38 V at -40 C, where the tuning gain is 21 to 26 MHz/V and the phase margin 30 to 34 degrees, and the band that the search picks hot for 100 MHz cannot reach its target cold at all, so the loop can lose lock as the die cools (model bench at fast, model fitted to schematic block runs, CI run of 7059709). A restart at the new temperature searches again.

## Registers

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read/write | bit 0 enable, bit 1 restart (self-clearing), bit 2 band override |
| 1 | BAND_OVR | read/write | bits 3:0, band used when override is set |
| 2 | STATUS | read | bit 0 locked, bit 1 lock_lost (sticky, cleared by restart or by clearing enable), bit 2 search_fail, bits 6:4 state |
| 3 | BAND | read | bits 3:0, band chosen by the search |
| 4, 5 | COUNT | read | last CNT count, low and high byte |

The state field reads 0 off, 1 start-up wait or the wait before a new override band, 2 search, 3 end-band count, 4 return to VMID, 5 tracking, 6 locked and 7 search failed.

## Operating range

| Parameter | Range |
|---|---|
| Supply VDD | 1.14 to 1.26 V |
| Junction temperature | -40 to 125 C |
| Reference frequency | 97.5 to 102.5 MHz |
| Core clock | 585 to 615 MHz |
| Load | 1 pF clock tree |
| Supply ripple for the supply-jitter row | 20 mV peak to peak at 20 MHz through 1 Ohm |

The corners of the figures below are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives), skew_sf (sf, 1.14 V, -40 C) and skew_fs (fs, 1.14 V, 125 C). `doc/crossings.md` records the short benches at the crossings of those ranges (slow and cold, fast and hot at low supply, and passives against transistors).

## Performance

Every figure comes from a bench of the sign-off configuration and names its bench; the run folders are `spec/BENCH/CORNER` of the run named in the caption. The source column says what the bench simulates. Schematic figures include junction areas and estimated wire loads. The clkout block is its drawn layout, extracted with capacitance only; the loop's benches take it with the fingers merged into multi-finger devices, and the last row is the drawn block alone on Magic's netlist. Rows from the model use the edge-by-edge loop model fitted at each corner by that corner's own block runs. Random jitter is an estimate from device noise and simulated sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- figures table: generated by doc/datasheet_table.py, do not edit by hand -->
Figures of fbf3b9c. Three figures at one corner are the three reference frequencies (97.5, 100 and 102.5 MHz), in that order. Bandwidth and phase margin, taken at each reference's landing, 50 mV either side of it and where its band rests once held from one end of -40 to 125 C to the other, both ways, are given as their range at each corner. The logic's and the flow's figures come from one run that no transistor corner bears on, shown under typ. 'Run at T C' marks a corner's run with its temperature set to T.

| Row | Limit | Unit | typ | slow | fast | skew_sf | skew_fs | Bench | Source |
|---|---|---|---|---|---|---|---|---|---|
| Largest reference-to-feedback edge error over the last 20 reference cycles of the loop run (lock_typical) | at most 25 | ps | 2.15 |  |  |  |  | loop | schematic, clkout extracted |
| Lock at each corner of the specification (lock_corners) | at most 25 | ps | 2.15 | 6.52 | 0.55 |  |  | loop | schematic, clkout extracted |
| Core-clock cycles per reference cycle away from 6, over the last 20 reference cycles (lock_count) | at most 0 | cycles | 0 | 0 | 0 |  |  | loop | schematic, clkout extracted |
| Model against transistors on a reference phase step (model_agreement) | at most 20 | % | 1.77 | 1.08 | 0.53 |  |  | loop | model against the settling run: detector, pump and filter on the schematic, oscillator and dividers behavioural |
| Supply power in lock with the clock-tree load (power) | at most 36 | mW | 12.5 |  |  |  |  | loop | schematic, clkout extracted |
| Peak-to-peak jitter of the core clock under 20 mV, 20 MHz supply ripple (supply_jitter) | at most 12 | ps | 4.177 | 6.499 | 3.568 |  |  | ripple | schematic, clkout extracted |
| The same measure over the quiet window before the ripple starts (supply_jitter_floor) | at most 1 | ps | 0.505 | 0.374 | 0.469 |  |  | ripple | schematic, clkout extracted |
| Supply-induced jitter, stretch goal (supply_jitter_stretch, stretch) | at most 6 | ps | 4.177 | 6.499 | 3.568 |  |  | ripple | schematic, clkout extracted |
| Lowest VCO frequency over bands and the control window (vco_low) | at most 2.34 | GHz | 2.232 | 2.168 | 2.293 | 2.243 | 2.23 | vco | schematic |
| Highest VCO frequency over bands and the control window (vco_high) | at least 2.46 | GHz | 2.577 | 2.524 | 2.62 | 2.601 | 2.573 | vco | schematic |
| Least overlap of adjacent bands (band_overlap) | at least 30 | % | 65.17 | 63.24 | 63.96 | 68.04 | 63.78 | vco | schematic |
| Closed-loop bandwidth at each reference frequency (bandwidth) | at least 1 and at most 3 | MHz | 1.148 to 1.94 | 1.659 to 2.146 | 0.3927 to 1.72 | 1.509 to 2.104 | 0.946 to 1.822 | model | model, fitted to schematic block runs |
| Phase margin at each reference frequency (phase_margin) | at least 50 | deg | 56.62 to 60.87 | 60.51 to 62.79 | 30.47 to 59.02 | 59.37 to 62.76 | 55.93 to 62.19 | model | model, fitted to schematic block runs |
| Cold start to lock, band search included (lock_time) | at most 20 | us | 16.61 / 16.19 / 15.79 | 16.61 / 16.19 / 15.79 | 16.61 / 16.19 / 15.79 | 16.61 / 16.19 / 15.79 | 16.61 / 16.19 / 15.79 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Reference spur of the core clock (reference_spur) | at most -40 | dBc | -103.3 | -99.19 | -103.7 | -101.4 | -101.4 | pump | schematic |
| Reference spur under pump mismatch (reference_spur_mismatch) | at most -40 | dBc | worst -98.72 of 10 samples |  |  |  |  | pump | schematic |
| Integrated random jitter of the core clock, 10 kHz to 50 MHz (estimate) (random_jitter) | at most 1.5 | ps | 1.352 |  |  |  |  | jitter | estimate: device noise of the schematic, shaped by the model |
| Random jitter, stretch goal (estimate) (random_jitter_stretch, stretch) | at most 1.2 | ps | 1.352 |  |  |  |  | jitter | estimate: device noise of the schematic, shaped by the model |
| Duty cycle of the core clock at the clock-tree load (duty) | at least 48 and at most 52 | % | 49.74 | 50.42 | 50.05 | 50.5 | 49.91 | duty | clkout extracted, fingers merged |
| Duty cycle under mismatch, mean and three sigma (duty_mismatch) | at least 48 and at most 52 | % | 48.91 / 50.51 (3sigma of 20 samples) |  |  |  |  | duty | clkout extracted, fingers merged |
| Duty cycle under mismatch at the slow and fast corners, mean and three sigma (duty_mismatch_corners) | at least 48 and at most 52 | % | 49.7 / 51.38 / 49.6 / 50.61 (3sigma of 10 samples) |  |  |  |  | duty | clkout extracted, fingers merged |
| Failed cases of the logic's self-checking bench and reset test (logic_bench) | at most 0 | cases | 0 |  |  |  |  | logic | RTL in Icarus against the model |
| Cases run by the logic's bench (logic_cases) | at least 6 | cases | 39 |  |  |  |  | logic | RTL in Icarus against the model |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate (logic_setup_slack) | at least 0 | ns | 0.4299 |  |  |  |  | flow | routed logic, OpenROAD |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate (logic_hold_slack) | at least 0 | ns | 0.0919 |  |  |  |  | flow | routed logic, OpenROAD |
| Detailed-route violations of the logic (logic_route_violations) | at most 0 | violations | 0 |  |  |  |  | flow | routed logic, OpenROAD |
| Closed-loop bandwidth in the fractional mode, core clock at 585, 600 and 615 MHz (frac_bandwidth) | at least 1 and at most 3 | MHz | open: fractional mode not built yet |  |  |  |  | model | model, fitted to schematic block runs |
| Phase margin in the fractional mode, core clock at 585, 600 and 615 MHz (frac_phase_margin) | at least 50 | deg | open: fractional mode not built yet |  |  |  |  | model | model, fitted to schematic block runs |
| Cold start to lock in the fractional mode, band search included, core clock at 585 and 615 MHz (frac_lock_time) | at most 20 | us | open: fractional mode not built yet |  |  |  |  | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Cycle slips and loss-of-lock flags on fraction steps of 0.5% up and down while locked (frac_step_slips) | at most 0 | cases | open: fractional mode not built yet |  |  |  |  | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Largest fractional spur of the core clock over fractions near and far from an integer, with the pump's measured charge against pulse width (frac_spur) | at most -40 | dBc | open: fractional mode not built yet |  |  |  |  | model | model, fitted to schematic block runs |
| Integrated random jitter of the core clock in the fractional mode, 10 kHz to 50 MHz, modulator quantization included (estimate) (frac_random_jitter) | at most 3 | ps | open: fractional mode not built yet |  |  |  |  | jitter | estimate: device noise of the schematic, shaped by the model |
| Random jitter in the fractional mode, stretch goal: the integer mode's limit (estimate) (frac_random_jitter_stretch, stretch) | at most 1.5 | ps | open: fractional mode not built yet |  |  |  |  | jitter | estimate: device noise of the schematic, shaped by the model |
| CK2 cycles between the first and last FB edges of the fractional transistor run, less the sum of the modulator's ratios (frac_count) | at most 0 | cycles | open: fractional mode not built yet |  |  |  |  | frac |  |
| The model against the fractional transistor run on a step of the fraction (a frequency step) (frac_model_agreement) | at most 20 | % | open: fractional mode not built yet |  |  |  |  | frac |  |
| Lock on transistors at fast with the band that the search finds for 102.5 MHz at 125 C held at -40 C, largest reference-to-feedback edge error over the last 20 reference cycles (lock_held_cold) | at most 25 | ps |  |  | 35.63 |  |  | loop | schematic, clkout extracted |
| How far the reference-to-feedback error of the held-band loop run moves over its last 20 reference cycles, from the line through them, so that an error still pulling in through zero is not read as lock (lock_held_cold_settled) | at most 5 | ps |  |  | 35.8 |  |  | loop | schematic, clkout extracted |
| Core-clock cycles per reference cycle away from 6 over the same 20 cycles of the held-band loop run (lock_held_cold_count) | at most 0 | cycles |  |  | 0 |  |  | loop | schematic, clkout extracted |
| Lock-detect readings that are wrong with REF 2 ns ahead, FB 2 ns ahead, and both in step (lock_detect_both_signs) | at most 0 | cases | 0 | 0 | 0 | 0 | 0 | ldet | schematic |
| Tank frequency against VDD at DC, band nearest 2.4 GHz at VCTRL 0.6 V, with the bias and quiet rail on transistors (pushing) | at least -20 and at most 20 | MHz/V | -179.7 | -170.8 | -171.7 | -198.2 | -169.5 | vco | schematic |
| Tank frequency over 150 to 200 ns of a run from rest less that over 400 to 450 ns, band nearest 2.4 GHz, VCTRL 0.6 V (vco_drift) | at most 0.5 | MHz | 0.128 | 0.123 | 0.167 | 0.125 | 0.145 | vco | schematic |
| Devices of the oscillator, divider chain, clkout block, detector and pump past the kit's safe-operating limits, at the highest supply (device_stress) | at most 0 | devices | 0 (at 1.26 V) | 0 (at 1.26 V) | 0 (at 1.26 V) | 0 (at 1.26 V) | 0 (at 1.26 V) | stress | schematic, clkout extracted, kit's safe-operating check |
| From EN with every block at rest, the latest of VDDQ within 1%, the tank's amplitude settled and CNT within one count of 384; at most the logic's wait of 314 reference cycles at 102.5 MHz (startup_ready) | at most 3.06 | us | 2.336 | 2.715 | 1.983 | 2.356 | 2.34 | startup | schematic, clkout extracted |
| Start-up ready time at slow transistors and -40 C, the slowest case (startup_ready_cold) | at most 3.06 | us |  | 2.747 (run at -40 C) |  |  |  | startup | schematic, clkout extracted |
| Lowest high fraction of CK2 over every band at both window ends; the master latch writes in its low phase (ck2_duty_low) | at least 47 | % | 50.15 | 49.69 | 50.03 | 50.31 | 49.18 | vco | schematic |
| Highest high fraction of CK2 over every band at both window ends; the TSPC must divide by exactly 2 for the bench to print it (ck2_duty_high) | at most 53 | % | 50.45 | 50.65 | 50.25 | 50.61 | 49.63 | vco | schematic |
| CK2's high fraction and the TSPC's division in every band at slow and -40 C (ck2_duty_low_cold) | at least 47 | % |  | 50.3 (run at -40 C) |  |  |  | vco | schematic |
| CK2's high fraction and the TSPC's division in every band at slow and -40 C (ck2_duty_high_cold) | at most 53 | % |  | 52.13 (run at -40 C) |  |  |  | vco | schematic |
| Duty cycle under mismatch at slow and -40 C, mean less and plus three sigma (duty_mismatch_cold) | at least 48 and at most 52 | % | 48.39 / 50.05 (3sigma of 10 samples) |  |  |  |  | duty | clkout extracted, fingers merged |
| Duty cycle under mismatch at fast transistors, 1.14 V and 125 C, mean less and plus three sigma (duty_mismatch_hot_low) | at least 48 and at most 52 | % | 50.41 / 51.82 (3sigma of 10 samples) |  |  |  |  | duty | clkout extracted, fingers merged |
| Lock-detect readings that are wrong at slow and -40 C, where the old strobe ended inside the reset pulse (lock_detect_both_signs_cold) | at most 0 | cases |  | 0 (run at -40 C) |  |  |  | ldet | schematic |
| Largest REF-to-FB gap at the flops' clock pins that LDET still reads clean, worse sign (ldet_threshold) | at most 50 | ps | 31.2 | 43 | 25.3 | 36.7 | 37.1 | ldet | schematic |
| Smallest lock-detect threshold of the two signs, kept above the loop's static error (ldet_threshold_least) | at least 15 | ps | 31.2 | 43 | 18.9 | 30.7 | 31 | ldet | schematic |
| VCTRL held through vsel and the hold switches from a logic-level HOLD, against the preset it selects, worst of VLO, VMID and VHI (hold_error) | at most 1 | mV | 0.004 | 0.004 | 0.002 | 0.006 | 0.036 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| The logic's cases that depend on the loop (search at three references, band ends, search failure, lock, loss of lock), run against the model as fitted at the corner (fit_case_failures) | at most 0 | cases | 0 | 0 | 0 | 0 | 0 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Largest VCTRL after release in the cold start, worst of the three references (release_vctrl_max) | at most 0.8 | V | 0.6346 | 0.7247 | 0.7179 | 0.7064 | 0.6383 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Smallest VCTRL after release in the cold start, worst of the three references (release_vctrl_min) | at least 0.4 | V | 0.4884 | 0.5558 | 0.5711 | 0.4794 | 0.5057 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| How far the cold start from 0 V locks from VMID, worst of 97.5, 100 and 102.5 MHz: the locked VCTRL less VMID over the band step at that VCTRL, which is the tank frequency between the locked band and the neighbour that would lock on the other side of VMID over the locked band's gain (landing_offset) | at most 0.5 | band steps | 0.258 | 0.293 | 0.368 | 0.436 | 0.341 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| VCTRL on the REF edge that releases the loop after a band override from a cold start at 100 MHz, the band nearest the target forced (override_release_vctrl_max) | at most 0.8 | V | 0.5826 | 0.5349 | 0.6231 | 0.5525 | 0.5514 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| VCTRL on the REF edge that releases the loop after a band override from a cold start at 100 MHz, the band nearest the target forced (override_release_vctrl_min) | at least 0.4 | V | 0.5826 | 0.5349 | 0.6231 | 0.5525 | 0.5514 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Core clock against the ideal clock (period the reference's over 6, mean removed), peak to peak, in the model locked with the band held while the tank moves by the landing's gain times 0.03 V from -40 to 125 C and back, 100 us each way; worst of 97.5, 100 and 102.5 MHz (ramp_error) | at most 12 | ps | 3.824 | 4.177 | 3.501 | 3.55 | 3.29 | coldstart | model, fitted to schematic block runs, with the RTL under cocotb |
| Phase margin at each reference's landing and 50 mV either side of it, the loop as the search leaves it at the corner's temperature (phase_margin_landing) | at least 50 | deg | 59.44 to 59.56 |  |  |  |  | model | model, fitted to schematic block runs |
| References and directions whose band, found by the search at one end of -40 to 125 C and held at the other, reaches its target nowhere within 0.35 V of its landing there, so the loop cannot settle (held_reach) | at most 0 | places | 0 | 0 | 1 | 0 | 0 | model | model, fitted to schematic block runs |
| With the band that the search lands on at one end of -40 to 125 C held, the VCTRL needed at the other end less the landing, largest magnitude over the three references and both ways (drift_shift) | at most 0.03 | V | 0.1418 | 0.1273 | 0.35 | 0.1466 | 0.1443 | model | model, fitted to schematic block runs |
| duty, drawn block alone | at least 48 and at most 52 | % | 49.78 | 50.48 | 50.08 | 50.48 | 49.97 | duty | clkout extracted by Magic, every finger a device |
<!-- end of figures table -->

## Random jitter budget (estimate)

<!-- jitter budget: generated by doc/datasheet_table.py, do not edit by hand -->
Estimate of fbf3b9c at typ (jitter bench, run folder `spec/jitter/typ`), integrated from 10 kHz to 50 MHz at the core clock. Sources add in power, so each share is of the variance.

| Source | Planned (ps rms) | Estimate (ps rms) | Share of the variance |
|---|---|---|---|
| Oscillator: tank, coil, tail source and its reference | 0.2 | 0.91 | 45.0% |
| Charge pump | 0.15 | 0.45 | 11.1% |
| Filter resistor and hold switches | 0.2 | 0.25 | 3.4% |
| Reference path and dividers | 0.1 | 0.16 | 1.5% |
| Bias, through the tail, pump and rail currents |  | 0.84 | 38.2% |
| Quiet rail VDDQ |  | 0.10 | 0.5% |
| Varactor gate network |  | 0.08 | 0.3% |
| Total | 0.35 | 1.35 | |

Free-running, the tank's phase noise reads -69.0, -100.8, -133.8 dBc/Hz at 100 kHz, 1 MHz and 10 MHz from 2.4 GHz in the same run (estimate).
<!-- end of jitter budget -->

ngspice has no periodic noise analysis, so the jitter bench builds the estimate from two kinds of simulation. The tank's impulse sensitivity comes from 32 small charge kicks (10 fC into LP) in one transient at 200 steps a cycle, checked for linearity by a second run that repeats every kick at minus twice its charge and by two mirrored kicks, and its DC term is checked against a DC current into LP. The tank is then frozen at 16 phases of its cycle, and `.noise` at each gives every device's noise current into the tank at every offset of the band and near the carrier. Each source's whole density at the offset reaches the carrier through the ISF's DC term, and its white density near the carrier through the other harmonics. The pump, the filter resistor, the quiet rail, the bias, the varactor gate network and the reference and divider buffers get their own `.noise` runs. The loop model at typ shapes each source: the oscillator, the gate network and the quiet rail are high-passed by 1/(1+G), and the pump, the filter resistor, the reference and the feedback divider pass through the closed loop. The divider stages after the loop reach CLKOUT unshaped.

Most of the estimate is the oscillator's tail current. The bias's noise reaches the tail through the 1:40 mirror, and a 10 kOhm, 22 pF low-pass on the tail's gate cuts it from about 0.7 MHz up, so what is left lies mostly between 0.3 and 1 MHz, below the filter's corner and the loop's bandwidth: in the run above 59% of the bias's variance and 55% of the tank devices' lie there. The tank's white noise alone gives 0.14 ps. The estimate leaves out the reference's own phase noise, supply noise from the cores, the correlation between the bias block's paths, the pump's switch charge noise, mismatch and every corner but typ.

## Plots

`doc/plots.py` draws the tuning curves, the lock transient and the cold start from the sign-off run named above, `doc/phase_noise.py` the phase noise by source from the jitter bench's run folder, and `layout/clkout.py --png` the layout.

![Tuning curves](tuning.png)

![Cold start with the control logic](cold_start.png)

![Lock transient from a 250 ps phase error](lock.png)

![Phase noise by source](phase_noise.png)

![clkout layout](clkout_layout.png)

## Limitations

Items that are open in this release are listed with their reasons in `signoff/pending`. The TSPC divides by exactly 2 and the lock detector reads right at every corner and at the crossings of process, supply and temperature that `doc/crossings.md` records, and the duty cycle under mismatch holds 48 to 52% at slow and -40 C. At slow transistors with fast passives and 1.26 V the varactors see 1.61 to 1.62 V from gate to bulk in band 0 at VCTRL 0.80 V, just past the kit's 1.6 V limit, while every CI corner reads none. The pump leaves up to 0.24 fC a cycle of net charge with REF and FB in step. The supply pushes the oscillator by about -180 MHz/V at DC, because the quiet rail follows VDD, so supply noise near the loop bandwidth reaches the core clock (47.6 ps peak to peak for 20 mV at 2 MHz at typ, outside the specification's rows). A band held from one end of the temperature range to the other can lose lock at fast: held from 125 to -40 C the loop keeps only 30.5 to 33.2 degrees at 102.5 and 97.5 MHz, and at 100 MHz the band picked hot cannot reach its target cold. The varactor bias from the reference `spice/vref.sp`, which is built but not wired in, is the mend. The cold start and the band search are verified against the loop model with the control logic in Icarus, and the closed loop on transistors starts from preset codes and voltages. Its lock rows and power come from 0.3 us of the whole transistor deck started in lock, and its settling from a 250 ps phase error, which the model's agreement judges, runs with the oscillator and dividers behavioural and the detector, pump and filter on transistors. Only the held-band run at fast settles from its phase error on transistors throughout.
