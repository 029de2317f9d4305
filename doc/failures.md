# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the block decks in `bench/blocks` run by `bench/run_block.py` on the schematic, unless an entry says otherwise.

## Charge pump, buffer and filter

- **Plain long-channel sources drifted with VCTRL.** Single sources at L of 2 to 8 um changed current by 5 to 11% over Vds of 0.35 to 0.75 V, because the model keeps a strong drain sensitivity in weak and moderate inversion even at long L. Fixed with low-voltage cascodes biased by rppd resistors, at L of 3 to 4 um.
- **Up current sagged at slow.** The first cascoded pump lost 4% of its up current at VCTRL 0.8 V, because the bottom PMOS took 0.27 V of the 0.34 V available. A wider bottom PMOS and a smaller bias resistor leave it about 0.16 V.
- **Down current high at skew_fs.** The NMOS reference cascode sat at a Vds of 0.115 V, in triode, which raised the down current by 1 to 1.5%. The bottom NMOS now runs in moderate inversion (W/L 2.5) under L = 3 um cascodes.
- **Wide single fingers mirrored badly.** The kit model gives an 80 um single-finger PMOS a Vsg 0.23 V higher than the same width in 5 um fingers. Every mirror now uses 5 um fingers.
- **The buffer could not reach 0.8 V.** A PMOS input pair needs a Vsg of 0.32 to 0.42 V at 10 uA, which 1.14 V does not leave. The buffer has a wide NMOS pair with a wide PMOS load.
- **The first buffer netlist had positive feedback.** The pair's inputs were swapped.
- **Behind the PFD the pump gave +0.9 to +3.2 fC a cycle with REF and FB in phase, not the -0.5 to -0.7 fC of the block deck.** The block deck drove all four switches with identical edges. In the loop, the VCTRL-side down switch hung on DN, the PFD's single-inversion output, whose slow edges cut the down current early, while the up switch had the sharp UPB. The zero-charge phase sat 32 to 48 ps off at typ, about the loop's gap at the ports. Each switch gate now has its own inverter fed from the opposite phase, skewed so that each pair makes before it breaks, which gave -0.3 to -0.95 fC.
- **The residual was trimmed to -0.21 to +0.24 fC** (pump bench, five corners, 0.40 to 0.80 V) with the down switch driver's pull-down (2.0 um) and the up switch driver's pull-up (1.2 um). Complementary dummies on VCTRL and DUMP and equal switch widths left it unchanged, and dummies on the switch pairs' common nodes made it depend more on VCTRL.
- **Still open at 0.24 fC (5 ps) against the 0.15 fC aimed for,** after those three attempts. At slow the 1.1% DC mismatch over the 460 ps overlap of UP and DN gives 0.2 fC, and a -0.2 fC hump near 0.6 V comes from the switch pairs' common nodes recovering during the pulse. Both scale with the reset pulse, which spans 310 to 457 ps over the corners.
- **The PFD and pump deliver 7 to 10% less charge per unit of phase than the DC current, and up to 30% less at 0.40 and 0.80 V in the slow corner.** The model bench's charge-curve deck (VCTRL held by a source at the pump's pin, schematic, commit 522db9f) reads a slope near lock of 46.7 uA at typ, 44.9 at slow and 48.4 at fast at 0.60 V, against DC currents of 50.2, 47.4 and 54.0 uA, and 35.5 and 34.5 uA at 0.40 and 0.80 V at slow. The loss does not vanish for wide pulses. With a 2 ns UP pulse at typ the cycle carries 96.6 fC where the DC current gives 100.2 fC. During that pulse the pump's own output filter lifts the switches' output node by 52 mV (the 50 uA through 1 kOhm), while the buffer lets DUMP fall by 36 mV under the down sink's current. The up pair's common node follows the output by 27 mV and the down pair's falls by 18 mV, so the charge that these nodes' large drain capacitance takes while a pulse is on returns to DUMP at its end and never reaches VCTRL. We expect the loss to shrink if the buffer holds DUMP at the switches' side of the 1 kOhm resistor, which changes the pump's and the buffer's ports and the parents' decks and needs the pump and loop benches again at every corner. That is not done yet, and the model takes the measured curve instead.
- **The pump bench's deck reads a lower gain than the model bench's.** With VCTRL on the loop filter through 1 MOhm (C2 of 0.75 pF without the varactors) a 300 ps pulse lifts VCTRL itself by 26 mV, and the curve at typ and 0.60 V reads 41.1 to 43.2 uA per unit of phase at every offset (schematic, commit 522db9f), against 45.2 to 47.8 uA in the model bench's deck. The loop, with the varactors' 0.82 pF on VCTRL as well, follows the model bench's curve (see Loop model). The pump bench's curve run waits six in-phase cycles between the two signs, because after the 300 ps pairs VCTRL returns through the filter's R over tens of ns and the first -10 ps point read above the in-phase one.
- **The pump bench ran past its 10 minute time-out** at typ with the three curve runs added, beside two model benches. Its time-out is now 20 minutes.

## Quiet rail

- **The mirror gave 3.9 mA instead of 7.2 mA.** The source had 20 um fingers against 10 um on the diode, and the model departs at the wider fingers. Both now use 10 um fingers.
- **Rejection stuck near 11.5 dB from 1 to 100 MHz.** The sense PMOS had its bulk on VDD, so body effect carried the ripple onto VDDQ. The sense and replica PMOS bulks are tied to their sources.
- **Rejection of 14 to 16 dB.** About 7 to 10% of the ripple appeared as the source's Vgs, because its 3 pF gate-drain overlap pulls the gate towards the quiet rail. A large MOS capacitor from gate to VDD and a lower current density fixed it.
- **Rejection fell to 12 dB with only 0.13 V across the source,** which leaves saturation. The tap holds a gap of 0.145 to 0.16 V, which leaves little margin against VDDQ of 0.98 V at slow.
- **More loop gain at the sense node helped at 1 MHz and hurt at 20 MHz,** because of a second pole near 150 MHz. Dropped.
- **Start-up took over 3 us,** because 20 uA charges about 190 pF of gate. A start-up NMOS and a smaller gate capacitor give 1.1 to 1.5 us.
- **A run started from a false operating point** (tap at 34 V) and read 20.7 mV of droop. The deck gives `.nodeset` guesses.

## Bias

- **The gm/ID table first gave an fT three times too high.** The PSP operating-point `cgg` leaves out overlap and fringe charge. The generator takes the gate capacitance from a 1 MHz small-signal gate current.
- **Outputs 18 to 21% low at 0.3 V with L = 1 um sinks,** from pocket-implant DIBL. The sinks have their own diode leg at L = 4 um and now lose 5 to 8%.
- **The core oscillated from 0 to 180 uA after EN.** The reference transistor and its follower form a loop with two poles near 30 MHz. 4.5 pF on `nfold` damps it.
- **The balance of IPUMP against the filter resistor held at first only by accident.** DIBL in the sinks happened to correct the skew corners. After the sink fix the resistors were retuned, and IPUMP times R now stays within -3.5% to +5.2% of typ.
- **Settling read 9.5 us at fast,** because trap makes ammeter currents ring by 2% at a fixed step. The bias deck uses gear.

## Oscillator and TSPC

- **Each band tuned only 4 to 12 MHz.** With the varactor gates on the tank (common mode about 0.43 V) the control window saw only the depleted tail of the C-V curve. The gates are now AC-coupled through MIM capacitors and biased from a filtered VDDQ tap, with source and drain on VCTRL.
- **Gain of 195 MHz/V** with 110 um varactors. They are 84 um now, for 159 MHz/V.
- **The TSPC failed at 2.65 GHz at skew_sf and slow.** The tank buffer's threshold sat above the tank common mode, so CKV's low phase was short and the precharge node reached only 0.5 V. A 3u/4u buffer and wider TSPC stacks fixed it.
- **The bands moved 12 MHz down** once wire estimates were added. The fixed capacitor was retuned.
- **The gain varies 2.3 to 2.5 times over the window, bands and corners, against a 1.8 target** (three attempts: L of 0.5 um; L of 0.2 and 0.13 um; L of 1.0 um and a larger coupling capacitor). The varactor threshold rises with VCTRL through body effect and the gate bias cannot exceed VDDQ, so the steepest slope sits near 0.5 V. The gain at 0.6 V stays within 146 to 167 MHz/V over corners. Still open.
- **The tank drifted 4.1 MHz between 150 to 200 ns and 400 to 450 ns after start-up, and was still moving at 450 ns** (typ, band 7). The rectified gate charge and the start-up kick pulled the 52 kOhm, 0.94 pF bias tap of the varactor gates down by about 60 mV, and 26 kOhm gate resistors behind it let it recover only over hundreds of ns. The gate resistors are now 4.0 kOhm straight to VDDQ, whose 118 pF does not move, and the tap is gone. The vco bench reads a drift of 0.000 to 0.006 MHz at the five corners.
- **The vco bench read the bands about 0.3% fast,** because its 50 ns runs measured the tank before the gate bias had recovered. It now reads each end of a band after 50 ns of settling, and the fixed tank capacitor was trimmed by 7.9 fF to put band 7 back on 2.40 GHz.
- **The VCTRL capacitance read 0.52 pF, too low.** A 15 ns ramp saw the varactor partly in series with its coupling capacitor. The bench now takes the charge of a settled 0.1 V step, read from the running integral at the simulator's own points because trap rings the source current by about 10 mA from point to point. It reads 0.655 pF at typ, and C2 was redrawn from 0.79 to 0.74 pF.
- **The vco bench did not halve.** Its 16 band runs replace 32, but each now settles 50 ns at both ends, and the drift figure needs a 450 ns run from rest, so it takes 6 to 7.5 minutes a corner.
- **On the first gate network, `gain_lag_pct` read -30%,** because the tank was still drifting by about 1 MHz per 100 ns, which swamps a 3.3 MHz step. The figure means something only where the drift is small.

## Symmetric divider, splitter and output buffer

- **Duty of 43.7% at typ in the first sizing.** The PMOS were at L = 0.15 um, where their current drops by a fifth, and the keeper NMOS was four times stronger than its PMOS. Q rose 87 ps later than it fell. PMOS at L = 0.13 um, NMOS at 0.16 um and a keeper PMOS four times wider than its NMOS fixed it.
- **Splitter skew of -21 ps** with an inverter before the pass gate on CLKP, because the pass gate was faster than the first inverter of CLKN. The pass gate now comes first, and both clocks leave through identical inverters.
- **Splitter skew of -28 ps at the falling edge** with a 0.6/0.6 um pass gate. Back to 0.5/1.0 um.
- **Skew of 6.3 ps at skew_sf** when the splitter was centred on the rising edge alone. Centred on the mean of both edges it reads 4.93 ps.
- **Pulse-width error of +24 ps in the output buffer** with the last stage at P/N 1.4. Its gate swings only to VDDQ while its PMOS source is at VDD, so the PMOS turns on early. The last stage is near P/N 1.
- **A false 31 uA crowbar reading,** from a measuring window that ran into the next edge.
- **Rise of 81.5 ps at slow,** over 80 ps. The last stage grew from 110/112 to 126/128 um.

- **Duty of 48.95% at typ in the whole chain, against 49.6% in the block deck.** The block deck ran VDDQ at 1.0 V where the real rail sits near 1.08 V, and the splitter (-0.37%) and the output buffer's third stage (-0.59%) pulled the duty low. Duty is now centred in the divider's PMOS stacks and the third buffer stage, not in the splitter, and reads 49.6 to 50.5% at the five corners in the duty bench.
- **Mismatch 3 sigma of 1.73%.** The first buffer stage gave about half the variance, then the slave stacks, then the splitter's first NMOS. Wider devices there (1.5 to 2 times) bring it to 1.18% over 20 seeds at typ. The length spread of 2 nm does not shrink with width, so devices at L = 0.13 um keep a floor of about 1.5% current spread.
- **Centring with the splitter broke its skew** (16.6 ps at skew_sf). The splitter stays balanced and duty is centred downstream.
- **Splitter skew of 6.27 ps at skew_fs, against a budget of 5 ps.** After the splitter was widened the falling-edge skew moves by about 11 ps between skew_sf and skew_fs, so no pass-gate width puts both under 5 ps. Still open. The duty bench, which includes this skew, reads 49.8% at skew_fs.
- **Duty under mismatch of 47.75% at slow and -40 C** (mean less three sigma, limit 48). The master latch's write through the 0.8/1.6 um QB inverter was marginal there, so one seed in ten wrote MX late, read 48.3% and varied its output period over three cycles. Most of the remaining spread came from NMOS thresholds, in order the splitter's first NMOS, the slave's clock NMOS, the buffer's first NMOS and the CLKP driver, all with little overdrive at ss, 1.14 V and -40 C. The slow corner also reads 1.3 to 1.6% higher at 125 C than at -40 C, so it has to be centred between its two temperatures. Widening only the slave starved the master's write (46.9%), and an 8.5 um slave PMOS read 52.05% at 125 C. The master stacks are now 2.7/7.4 um, the slave stacks 2.7/7.6 um, the QB inverter 1.2/2.4 um and the buffer's first stage 3.6/7.2 um. Sigma fell from 0.51 to 0.28%, and the duty bench reads 48.39 / 50.05% at slow and -40 C and 49.70 / 51.38% at slow (schematic runs with the extracted block). The block grew from 1648 to 1806 um2.
- **Duty under mismatch at fast, 1.14 V and 125 C: a slower first buffer stage did not help** (first attempt, a trial tree whose duty-bench blocks are those of 6de65af, extracted clkout, duty bench). Nominal duty reads 51.051% there and 49.032% at slow and -40 C, with Q at 50.676% and 49.242%, so the divider gives 1.43 points of the 2.02 between them and the buffer 0.59. The first buffer stage at half width (1.8/3.6 um) moved both ends down (50.728 and 48.827%), and the slave's PMOS stacks at 7.2 um (from 7.6) moved slow and -40 C twice as far as fast (50.864 and 48.673%). Half the first stage with the slave's PMOS at 8.0 um read 50.883 and 49.118% nominal, 0.25 points less apart, but over ten seeds the halved stage's mismatch widened sigma from 0.235 to 0.28 points at fast and from 0.275 to 0.394 at slow and -40 C: mean plus 3 sigma 51.804% at fast, 1.14 V and 125 C (51.822 before) and mean less 3 sigma 48.167% at slow and -40 C (48.393 before). The first stage at the same area with L 0.18 um (2.7/5.4 um) raised every corner by about 1.7 points, since the PMOS gains on the NMOS with length. The third stage's PMOS at 48 um (from 44) read 50.838 and 48.677%, and the last stage's PMOS at 120 um (from 128) 50.926 and 48.853%: every buffer and slave size tried moves slow and -40 C 1.4 to 1.9 times as far as fast, and only the lighter load on Q (the halved first stage took Q from 50.676 to 50.548% at fast and left it at slow and -40 C) moves fast further. None was kept.
- **Larger latches narrowed the corners but widened the spread under mismatch** (second attempt, same trial tree and bench). The slave's stacks at 3.4/10.2 um (from 2.7/7.6) read 50.817% at fast, 1.14 V and 125 C and 49.083% at slow and -40 C nominal, 1.73 points apart against 2.02, but one seed in ten at slow and -40 C fell to 48.157% (mean less 3 sigma 47.931%), the late write of MX that a slave grown alone gave before. With the master's stacks grown too (3.4/9.3 um) the nominal duty read 50.856 and 49.179% (typ 49.757%), and ten seeds read mean plus 3 sigma 51.600% at fast, 1.14 V and 125 C (51.822 before) but mean less 3 sigma 48.104% at slow and -40 C (48.393 before), sigma 0.385 points against 0.275 there. Not kept.

## Drawn clkout block

- **DRC errors on contacts (Cnt.g, CntB).** The first script placed device contacts in the device's own coordinates straight into the top cell. Each device now draws through its own shape list.
- **Minimum metal area (M1.d, M2.d, M3.d)** on lone 0.26 x 0.30 um via landings. Gate pads are 0.30 x 0.34 um, PMOS Metal2 and Metal3 pads 0.44 um wide, and drain pads are drawn only where a riser lands.
- **Metal2 spacing (M2.b)** where a widened pad met a pad of another net, at the pass gate and beside the o3 join bar. Such a pad now grows away from its neighbour, and the join bar moved 90 nm.
- **Duty of 44.8% at slow on the first extracted layout, against 50.2% on the schematic.** Q's rising edge through the slave's PMOS stack came 86 ps late. Q carried 9.4 fF of wire and ran beside CLKP, whose falling edge couples into Q just as the slave opens, and a riser on every finger of the third buffer stage put 21.5 fF between o2 and o3. With one riser a net a device, narrower tracks and Q beside QB only, away from the clocks, slow reads 49.23% and o2 and o3 carry 11 and 41 fF instead of 35 and 60 fF.
- **The GDS changed on every run,** because gdstk stamps the time of writing into it. The script writes a fixed timestamp.
- **Magic gives every finger as its own device,** 138 for the block's 32, which would have added about 40% to the loop deck's time a point. The loop's decks take the same extraction with the fingers merged (`layout/fingers.py`); `signoff/clkout.toml` keeps Magic's own netlist. The two differ by more than wiring: the kit divides the gate fringe capacitance by the finger count of one device, so 42 one-finger devices carry 27% more gate capacitance than one of 42 fingers (230 against 181 fF for the last NMOS at typ), and extracted devices drop the schematic's pre-layout overlap allowance. At typ the delay from Q to CLKOUT reads 252 ps on the schematic, 255 ps on Magic's netlist and 220 ps merged, and the duty 49.67, 50.10 and 50.03%.

## Pulse-width estimator

- **The estimate read 0.25% high at typ (49.90 against 49.65%).** Each node's rails were taken as its minimum and maximum, but every node is kicked 30 to 40 mV past its rail (85 mV at Q) through its driver's gate-drain capacitance just before it switches, which moved the 20% and 80% points. The rails are now the medians of the samples below and above the centre of the swing. The estimate still sits 0.13 to 0.19% above the simulated duty at every corner, because the paper's edges are straight ramps and o3's rising edge is not (its 20-80% midpoint lands 6.6 ps after its 50% crossing at typ).

## Feedback divider

- **The divide-by-3 stuck in the first netlist.** With keepers at L = 0.4 um, master A stalled at 0.45 V, because the NOR's two series PMOS through a pass gate could not beat the NMOS keeper. Keeper L of 1.0 um (NMOS) and 0.5 um (PMOS) and a wider NOR fixed it.
- **NMOS-only pass gates in the divide-by-3 (40 devices) failed at slow and skew_sf.** An NMOS pass gate lifts a node only to VDD less a threshold, which cannot overturn the keeper. The divider keeps full pass gates at 44 devices.

## Whole loop

- **The loop run needed 192 time points a nanosecond instead of 120.** The varactors used the kit's rf model (rfmode=1), whose non-quasi-static nodes held the step near 2.3 ps on every divider edge, and 3.0 us of the whole deck would have taken about 45 minutes. The varactors use the plain PSP model (rfmode=0). The deck now runs at 122 points a nanosecond, and the bands moved down by about 1%, so the fixed tank capacitor was made 1.4% smaller.
- **The loop settled 30 to 60 mV above its preset and missed 25 ps at fast (59 ps).** The tank slows by about 0.3% over the first microseconds: the varactor gates are AC-coupled, the tank swing rectifies at them, and their bias node VBV (52 kOhm into about 5 pF of coupling and filter capacitance) takes hundreds of ns to recover, so a 50 ns oscillator run reads the tank fast. The loop then tracks a slow frequency ramp, which leaves a phase error of the order of 20 ps. Taking the lock voltage from the whole deck with VCTRL held through 5 kOhm brought typ to 7 ps and slow to 13 ps. A 400 ns settled run whose slow nodes preset the loop made typ worse (21 ps), because the tank's start-up transient pulls VBV down again whatever its preset. A CI run with the finished core-clock chain then read 26.4 ps at typ, 21.1 ps at slow and 49.9 ps at fast. A stiffer varactor bias (5 kOhm and 10 pF on VBV for the same 3 MHz pole, and 10 kOhm gate resistors) cut the tank's drift after start-up from 8 MHz, still moving at 400 ns, to 4 MHz settled within 200 ns, but the loop then read 57.6, 56.4 and 37.7 ps, so that change was taken back. The three recorded attempts leave lock_typical unmet at 26.4 ps. The residual was put down to the preset at the time. The pump bench later showed that most of it was the pump's static offset (+2.2 fC a cycle behind the PFD, about 50 ps), and the loop bench found the PFD's DN flop starting high at fast. It was closed by the oscillator's gate network (R12 in the review table), the pump's switch drivers and the tank preset below.
- **Pushing reads -170 to -200 MHz/V at every corner, against the 20 MHz/V aimed for.** The varactor gates are biased from VDDQ, and the quiet rail follows VDD at DC by design (a filtered tap of VDD less 0.15 V), so a DC step on VDD moves the bands. Since the gate resistors go straight to VDDQ, the gates follow the rail up to about 18 MHz, and at 20 MHz they see it about -3.5 dB down. The ripple bench reads 6.0 ps at 20 MHz at typ, inside the 12 ps row. Near the loop bandwidth the loop gain is still low: `make ripple-2mhz` read 47.6 ps peak to peak at typ with the same 20 mV at 2 MHz (run folder `build/ripple-2mhz/typ`, schematic). No row covers 2 MHz; a gate bias that does not follow VDD would remove it and waits until the specification is met.
- **The tank started 1.4 to 1.9 MHz off its held frequency** when the loop run was preset from the tank, coil and gate nodes alone. VCTRL had been preset at its mean although it carries about 57 mV peak to peak at twice the tank frequency, which put a 20 mV step on its mean, and IVCO, VDDQ and the pump and buffer nodes sat at their DC operating point. The loop bench now presets VCTRL at its value at the chosen instant, where the coil current peaks, and hands those nodes over too. The start offset reads 0.10 MHz at typ and 0.31 MHz at fast.
- **The PFD's DN flop came up high at fast** from the operating point, so VCTRL fell 240 mV before the first REF edge and the start offset read -19.8 MHz. The presets table now starts both flops idle.
- **Tank frequency windows read up to 1.7 MHz off at fast,** because the TSPC makes CKV's periods alternate (415 and 419 ps). The bench reads the tank over an even number of CKV periods.
- **The held runs at slow never reached the target within 0.1 MHz.** In one run the settle run still drifted by 0.36 MHz, two chained 60 ns runs 4 mV apart then differed by only 0.02 MHz, and the secant through them threw the next try to 0.70 V. The secant now stands only for steps over 10 mV and within half to twice the planned gain, and six tries are allowed.
- **The loop read 55.2 ps with the pump before its switch drivers, and the ripple bench's quiet floor 0.92 ps.** The loop was settling towards a -53 ps static offset. With the drivers the loop reads 6.3 ps at typ and the quiet floor 0.25 ps.
- **The divide-by-6 needs 44 devices against a budget of 36.** A static divide-by-6 needs at least six latches of six devices. With the pump's switch drivers the loop deck has 255 devices, inside the 260 allowed.

- **The ripple bench's quiet floor read 1.03 ps at typ (0.64 at slow, 0.85 at fast) with the extracted clkout, against 0.23 to 0.44 ps on the schematic.** With REF and FB started in step at the pins, the pins walked to about 20 ps apart over the first 200 ns at typ, with a time constant near 140 ns, and the quiet window from 100 to 200 ns caught the tail of that walk (about 4 ps of curvature). The loop bench's deck, on 0.1 Ohm, settles 3 ps apart. The bench now settles 0.2 us before the quiet window; its run grows from 400 to 500 ns.

## Loop model

- **The in-phase pump charge blocked lock in the model.** With the pump before its switch drivers, the model bench measured +2.19 fC a cycle, so the model settled with FB 43 ps ahead, past the 36 ps at which LDET fires, and `locked` never rose at 97.5 MHz. With the drivers it measures -0.24 fC and the model locks in 13.2 to 13.9 us.
- **The LDET sweep stopped with "timestep too small"** on the bench supply's branch at 2 ps and at 2.5 ps. The clock buffers are now fed through 0.1 Ohm and the sweep runs at 2.5 ps.
- **The varactor capacitance read 1.17 pF** from one step run 60 ns after start-up, because start-up current into VCTRL was counted as step charge. The bench subtracts an identical run without the step and reads 0.657 pF, as the vco bench does.
- **The bank fit missed by 2.03 MHz at slow.** Measured bands now keep their own values and the fit only fills bands that were not run, within 5 MHz, a fifth of a band step.
- **The LDET threshold read 42.5 ps at typ (36 ps true) and 15 ps at skew_fs** with 15 ps offset steps. The offsets now step by 4 to 8 ps.
- **The gate lag reads 1.3 ns, not 10 ns.** About 80% of a VCTRL step reaches the varactors at once through the coupling capacitors, and only the rest follows Rg(Cc + Cvar). The bench fits the first-order lag with the same phase deficit, about 0.6 degrees at the crossover.

- **In hold the model set VCTRL and C1 to their preset at once.** C1 (22 pF) charges through the ladder's 15 kOhm taps, the preset selector and its own hold switch, with a time constant of 404 ns at typ (the model bench's presets run, C1 from 0.3 V to VMID), so VCTRL still moves during the first search count. The model bench now measures the presets and that time constant, and the model moves C1 towards the preset by it every reference cycle in hold. The cold start picks the same bands and locks in the same 13.2 to 13.9 us at typ.
- **Pull-in after release drove VCTRL to 1.45 V in the model's cold start,** above VDD, because the pump table held its 0.40 and 0.80 V currents beyond the control window. The model bench now also reads the pump's currents at 0, 0.15 and 1.05 V and at VDD, where the up source falls to zero, and VCTRL peaks at 0.97 V before each REF edge at typ. The lock time did not change.
- **The model took the pump's gain as its DC current, so the transistor loop was slower than the model at every corner,** and model_agreement read 6.01, 12.16 and 16.45% at typ, slow and fast (loop bench, schematic with extracted clkout, commit 9878161, run folders build/try/loop_CORNER). The model bench now measures the net charge per cycle against REF-to-FB offset at the pins (0, 10, 25, 60, 150 and 300 ps of each sign, each offset for two cycles with the second read, at 0.40, 0.60 and 0.80 V). The edge-by-edge model interpolates that curve at each cycle's error and VCTRL, and takes the DC current beyond 300 ps. The linear figures take the slope through the points within 30 ps of lock. Replaying the same three loop runs with those curves (model, commit 522db9f) gives 0.55, 7.58 and 7.89%. The pump scaled by one factor to the pump bench's 20 ps slope (41.5 uA) had read 11.7% at typ in the same replay of the CI run of 9878161, because that deck's gain is lower than the loop's.
- **The slope near lock lowers the linear figures.** The model bench (schematic, commit 522db9f, run folders build/try/model_CORNER) reads a bandwidth at 100 MHz of 1.86, 2.02, 1.24, 2.04 and 1.25 MHz at typ, slow, fast, skew_sf and skew_fs, and a worst phase margin of 59.67, 61.48, 55.96, 60.91 and 58.81 degrees. Every one meets its row. With C1 drawn as one plate (the planted fault lpf_c1_one_plate) the same fits give 28 to 38 degrees, about a degree less than with the DC current, so that fault still fails phase_margin.

## Control logic

- **With 128-cycle windows on the last search step, the fifth step and the end recount, the end band reaching 5 MHz short of the target at high gain never raised `search_fail`.** Band 0 reaching 2395 MHz at VHI counts 383.2 on average, which reads 384, because 5 MHz is 0.8 of a count at 128 cycles. Those three counts now use 256-cycle windows (768 counts, 3.1 MHz a count), so 5 MHz short reads 766 or 767 and 5 MHz beyond reads 769 or 770.

## Random-jitter estimate

- **The first pump, filter and bias estimates were 10^5 to 10^9 too large.** ngspice's noise summary line for a whole device does not hold the sum of that device's sources with the kit's compiled models (PSP, rppd): one pump mirror device read 2.0e-5 V against 2.2e-11 V summed. Each device's noise is now the sum of its own source lines, and every `.noise` point must add up to ngspice's total within 2%.
- **The linearity kicks landed on the wrong phase.** The kick plan spaced the kicks with the tank period fitted at 50 steps a cycle, which runs 0.12% slow against 200, so the phases drifted by 0.4 cycle over the run and the double kick read -0.43 times the kick it copied. The plan corrects the period for trap's (2 pi / steps)^2 / 12, and each extra kick is compared with the impulse sensitivity at its own measured phase.
- **The estimate reads 1.28 ps at typ against 0.35 ps planned.** The plan counted the tank's white noise (0.12 ps) but not the tail current's flicker: the vco's tail reference device and the bias block's PMOS mirror into IVCO, both multiplied by the 1:40 tail mirror, put the tank's flicker corner near 70 MHz (1.00 ps from the oscillator, 0.59 ps from the bias). The row (1.5 ps) is met and its stretch (1.2 ps) is not.

- **Three attempts to cut the tail's flicker did not give a signed estimate** (copies of the tree before the tank buffer mend, typ). A 16 kOhm, 20 pF low-pass (0.5 MHz) from the tail's reference diode to the tail gate, with a start-up bypass PMOS gated by TAIL, held the DC exactly, but nothing charges the 20 pF at start-up (the vco has no enable), so the oscillator started at about 750 ns instead of 450 ns, the tank was still 14 MHz high at 1.2 us and the vco bench read 0.124 MHz of drift. A 1:10 tail mirror with a four times larger reference (and 200 uA from the bias, 0.18 mW more) met every vco row at typ, slow and fast with the tail current within 0.05%, and so did the same with 10 pF on IVCO, but the jitter bench refused both: a negative kick read 13.0% off the impulse sensitivity against its 5% limit (0.6% on the 1:40 tail). The cause is not found; a diagnostic run without that check read 0.97 ps, which is not a bench figure. The refusals came from the bench itself, which read each kick on the tails of the kicks before it (see Crossings below). The 1:40 tail stays, and its estimate is 1.28 ps.

- **The bench left out every source's white noise at the offset.** It carried each device's baseband noise up to the carrier through the ISF's DC term only as flicker (read at 10 kHz and 1 MHz and extended as a power law), and took white noise near the carrier alone. The bias's white noise reaches the tail through the 1:40 mirror, whose gate capacitance cuts it only above about 100 MHz, so from about 1 MHz up it was far larger at the offset than near the carrier and was dropped. The frozen tank's `.noise` points now run at every offset of the band, each source's whole density there goes through the DC term, and its white density near the carrier through the other harmonics less the DC term's own share. At typ the estimate went from 1.405 ps (CI run of 6efec63) to 2.134 ps, the bias 1.659 ps of it (60% of the variance), with the free-running tank at -69.17, -95.72 and -119.12 dBc/Hz at 0.1, 1 and 10 MHz (signoff sim, build/try/jitter_typ_dc, schematic). The tank noise deck grew from 144 to 480 points and took 9.3 minutes in that run.

- **A 10 kOhm, 22 pF low-pass on the tail gate gave no signed estimate** (first attempt at the tail current's white noise, trial tree, not merged). XRT (rppd, 1 by 39 um) ran from IVCO to a new tail gate with three 7.4 pF cap_cmim to VDD, a corner near 0.7 MHz with no DC current in the resistor (tail 1.8469 mA against 1.8470). A `.noise` deck of the bias, the mirror and the tail with its drain held at 0.923 V read the tail current's noise at typ as 3.250, 0.286, 0.099, 0.035 and 0.022 nA/rtHz at 10 kHz, 1, 3, 10 and 50 MHz, against 3.243, 0.519, 0.440, 0.351 and 0.154 before, and 20 MHz on VDD reached the tail 2.3 times less. The start-up bench needed the oscillator's tail in its rails deck and, with the tank no longer grown within the 130 ns rest run, took the tank's start from the instant the tail draws half its current. Its rest deck at skew_sf found no operating point at rshunt 1e10, slow and slow at -40 C none at 1e11, and every corner converged at 1e10 with gmin at 1e-11. There ready_us read 2.337 at typ, 2.717 at slow, 1.979 at fast, 1.928 at skew_sf, 2.342 at skew_fs and 2.759 at slow and -40 C against 3.06 (build/try/startup_rc_gmin; 2.05, 2.513, 1.629, 2.036, 2.272 in the CI run of 6efec63), the later tank start moving VDDQ's 1% point. The vco bench at typ read drift 0.150 MHz (0.009 before; the tail gate sags 0.7 mV as the tank starts and recovers through the filter) and pushing -187.7 MHz/V (-180.7), and the band at 0.6 V ran 2.65 MHz faster, so the lock states moved by about 18 mV. The jitter bench at typ refused the tree: the ISF's DC term predicted -489.7 kHz for 20 uA of DC into LP and the run moved -426.5 kHz, 13% apart against 5% (-434.6 and -429.9 kHz on the present tail), because the DC step is read 45 ns after it while the filtered tail gate is still settling (build/try/jitter_typ_rc, signoff sim). The earlier 16 kOhm, 20 pF filter of the tail's flicker above met the same start-up cost.

- **That refusal came from the bench, and the second attempt met random_jitter but broke the ripple bench's quiet floor** (same low-pass, trial branch tailnoise at d5e2c98, not merged). The DC step had been read against the reference run's frequency before it, and with the filtered gate still settling from the tank's start the reference rose about 1 kHz/ns, 65 kHz over the step's wait. Carried forward with its own drift (`oscillator_measure.carried_frequency`, now in the jitter bench), the reference puts the DC step at -491.1 kHz against -489.7 predicted; on the present tail it reads -433.4 against -434.6 kHz and the estimate stays 2.134 ps (signoff sim, build/try/jitter_typ_carried). The jitter bench at typ then estimated 1.472 ps against 1.5: the bias 0.935 ps, the tank's devices 0.992 ps, the pump 0.450 ps, with about 60% of the bias's and the tank's share between 0.3 and 1 MHz, below the filter's corner, and the filter's 10 kOhm 10 to 18% of the tank's baseband noise at 0.3 to 3 MHz (signoff sim, build/try/jitter_typ_rc2 of the trial tree, schematic). The vco bench met every row but pushing at slow and fast (drift 0.134 and 0.180 MHz), the stress bench at fast read 0, and the loop bench at typ read lock_error 1.39 ps and model_error 3.57%. The ripple bench's quiet window, though, read 3.282 ps at typ against 1 (drift 32 ppm), because the 60 ns held runs handed the gate on 0.1 to 5 mV off IVCO and the low-pass (about 0.26 us) let the main run undo it over a microsecond. Handed on at IVCO's value the window read 1.044 ps at typ, and held runs at fast stayed 0.6 to 0.78 MHz off target, IVCO rippling by about a millivolt with the dividers. Handed on at IVCO's mean over the read window, with the lock states gathered again and 0.8 us of settling, it read 2.847 / 0.955 / 6.209 ps at typ / slow / fast, with drifts of -28.8, -9.0 and -63.6 ppm (build/try/ripple_rc5_CORNER). No handed-on level is the settled one: a 300 ns held deck at typ on 1 Ohm showed the gate following the deck's own start (VDD stepping about 1 mV as the supply current goes from the operating point's 9.35 to the running 10.30 mA) and then falling below IVCO, from +0.18 to -0.07 mV and still falling at 290 ns, since the tail device's gate leakage flows through the 10 kOhm. The next attempt takes the gate from each run's own operating point, as the held runs take the quiet rail, with the lock states gathered again.

- **With the capacitors straight on the gate, the third attempt met random_jitter and the quiet floor but moved the bands' landings** (same low-pass, now `vcotail` inside spice/vco.sp, trial tree). The held runs hand on neither IVCO nor the filtered gate, so each run takes both from its own operating point, where the gate sits within 14 uV of IVCO at every corner (tail alone at ff and tt, -40 to 125 C), and the lock states were gathered again. The ripple bench's quiet window then read 0.213 / 0.224 / 0.324 ps at typ / slow / fast with drifts of -0.60 / -0.59 / +2.21 ppm, and supply_jitter 4.698 / 6.611 / 3.780 ps, and the jitter bench estimated 1.472 ps at typ. The start-up bench runs the tail with the bias and the quiet rail, presets its gate in each window, and starts the tank from rest with a 0.1 fC kick every 10 ns standing in for its noise, since the symmetric deck parted LP and LN by only 2e-8 V in 400 ns; ready_us read 2.328 / 2.715 / 1.985 / 1.927 / 2.341 us at typ / slow / fast / skew_sf / skew_fs and 2.766 us at slow and -40 C. The loop bench read lock_error 1.79 / 2.20 / 2.41 ps. But the lock states moved by -12.7, -13.8 and -1.5 mV at typ, slow and fast, and the bands' landings with them: the cold start at fast landed 97.5 MHz 0.507 band steps from VMID against 0.5 (0.351 before) and failed the fitted case fifth_step_above_even_band (the last two counts were bands 8 and 9), the held-band run at fast read lock_held_cold 114.3 ps against 25 (22.6 before, met only because its window held the zero crossing), and the model at typ read one held place at 0.838 MHz of bandwidth. An oscillator deck at VCTRL 0.6 V showed why: the tank ran 1.45 MHz faster at fast (band 13) and 2.39 MHz at typ (band 7), with the gate's ripple at twice the tank frequency down from 23.3 and 24.9 mV to 1.2 and 1.1 mV while its mean stayed within 0.4 mV, so the tail current's second harmonic, not its mean, had moved the tank. A 330 Ohm resistor in series with the capacitors gave the ripple back (23.8 and 25.5 mV) and put the tank within 0.31 and 0.49 MHz of the unfiltered one at 250 to 300 ns, still rising as the gate recovers from the tank's start; 1 kOhm read the same. A fourth 7.4 pF capacitor on the straight gate (corner near 0.54 MHz) met every vco row but pushing at typ and both start-up rows at slow, but the jitter bench refused it: repeated kicks moved the ISF by 5.5% of its rms against 5% (signoff sim, schematic, build/try/CORNER of the trial trees).
- **With the capacitors behind 330 Ohm the third attempt keeps every row but lock_held_cold** (the low-pass as built, the lock states gathered again; signoff sim of each bench, schematic with clkout extracted where the bench holds it, folders build/try/BENCH5_CORNER and startup6_CORNER of the tree). The jitter bench estimates random_jitter at 1.352 ps at typ against 1.5: the tank's devices 0.906 ps, the bias 0.835 ps, the pump 0.450 ps, the filter resistor 0.250 ps; 59% of the bias's variance and 55% of the tank devices' lie between 0.3 and 1 MHz; its kicks repeat within 3.1% and its DC step reads -434.0 kHz against -433.4 predicted. The lock states moved by +2.8 and +1.9 mV at typ and slow, and at fast the search at 0.6 V now takes band 9 (8.2 MHz above 2.4 GHz) over band 10 (9.2 MHz below), which lay within about a megahertz of a tie before, so the fast state rests at 0.489 V. The ripple bench reads supply_jitter 4.177 / 6.499 / 3.568 ps and its quiet window 0.505 / 0.374 / 0.469 ps at typ / slow / fast (drifts of +4.3, -4.0 ppm at typ and fast), the loop bench lock_error 2.15 / 2.63 / 5.31 ps and model_error 1.64 / 3.61 / 6.76%, the cold start lands within 0.258 / 0.293 / 0.368 band steps with no fitted case failing, and the model keeps 1.148 to 1.940 MHz and 56.6 degrees at typ and 1.660 to 2.146 MHz at slow over every place. Start-up is ready at 2.336 / 2.715 / 1.983 / 2.356 / 2.340 us at typ / slow / fast / skew_sf / skew_fs and 2.747 us at slow and -40 C; its rest deck needed a nodeset of IVCO at VDD, since no shunt and gmin alone converged every corner with the low-pass. The vco bench meets every row but pushing at typ, slow and fast (drift 0.128 / 0.123 / 0.167 MHz), and the stress bench at fast reads 0. The held-band run at fast starts from 0.1926 V instead of 0.1705 V and its error, still falling about 2 ps a cycle as before, crosses zero at about 1.40 us instead of 1.53 us, outside the last 20 cycles, so lock_held_cold reads 35.70 ps against 25; it had read 22.60 ps only because its window held the zero crossing, and lock_held_cold_settled, which judges that the loop has not settled, reads 35.79 ps (34.05 before). lock_held_cold goes on the open items with lock_held_cold_settled, under the band held over temperature. The crossings and the skewed corners' model, cold-start and pump runs were not run before CI.

## Logic flow

- **The reset crossing's bound missed by 0.14 ns.** A set_max_delay from an input port counts the port's input delay (2.93 ns), so the bound from rst_n to the CNT reset synchroniser is the port budget plus one CNT period.
- **The flow failed in CI with 2_1_floorplan.sdc missing.** Under `make -j2` the jobserver reached the stock flow's own make through signoff and the bench, and its steps raced for each other's files. `flow/run_flow.sh` unsets the make flags before it starts the flow.
- **check_setup reported ldet without an input delay, and its synchroniser's D pin as unconstrained,** with the max delay in place. A 0 ns input delay on REF gives the port a clock, and the max delay then replaces the clock relation.

## Crossings

- **The TSPC divided by 3 and 4 in bands 10 to 15 at ss, 1.14 V and -40 C.** The tank swung only 0.12 to 0.78 V there, and the 3 um buffer NMOS left CKV at 0.20 V, too short a low phase for the TSPC's input stack to charge X. A buffer NMOS and dummy of 4.5 um mend it, and the vco bench meets its rows at typ, slow, fast and the four crossings with it, but the CI run with that mend read the ripple bench's quiet floor at 1.80 ps at slow (0.56 ps before, limit 1 ps), with consecutive CLKOUT periods alternating by about 1.6 ps at the CNT rate, so the buffer went back to 3 um (the next CI run read 0.56 ps again) and the case stays open. A free-running oscillator deck with the whole output chain at slow shows the same alternation at only 0.03 ps with 4.5 um (0.005 ps with 3 um), so most of it arises in the closed loop's deck, and its path is not found yet. A 3 um TSPC stack did not help. The vco bench counted the false 1.087 GHz reading as meeting vco_low, so it now checks that CK2 runs at exactly half the tank in every read window.
- **LDET reads a fault with REF and FB in step at ss_bcs and slow_cold.** The strobe (one rhigh RC and a starved NMOS) does not track the in-step reset pulse (six gate stages and one rhigh RC), and falls 88 and 152 ps before UP ends, against 28 ps at typ. Strobe resistors of 4.25 and 5.5 um clear the fault but widen the typ threshold to 150 ps and more. Open.
- **The duty cycle under mismatch falls below 48% at ss and 1.14 V** (42.73% in one of ten samples at slow, 38.96% at slow_cold), because CK2 is high for 68 to 70% of its period there and the master latch does not finish its write in CLKP's short phase. Open.
- **The ldet bench stopped at its operating point at slow_cold,** because the PFD's dynamic nodes have no DC path and their leakage is too small to pin them at -40 C. The ldet deck and the model bench's lock-detect sweep take `.options rshunt=1e12`.
- **The model's fit read a net charge of -45 fC at slow_cold, and its replay of the loop never crossed zero.** The transistor loop at slow_cold locked within 1.95 ps, so the fault was the fit's pump deck. It reads the second in-phase cycle after its operating point, where the pump's NMOS bias (NGATE, NCASC) still sat about 0.15 V high and settled with a time constant near 13 ns, so DN ran about 60 uA against no UP for the whole reset pulse (-99, -45, -20, -8, -3.6, -1.7 and -0.9 fC in seven cycles; at typ every cycle reads -0.211 fC). The deck now reads two in-phase cycles and runs again after 16 more where they differ by 0.02 fC or more. The same deck's operating point failed at ss_bcs with `rshunt` set, and passes with gmin at 1e-15.
- **The kick-linearity check refused slow_cold and fast_hot_low (10.5% and 9.1% against 5%), but the kicks were linear.** Isolated kicks of -20 to +20 fC at one phase read within 3.4% of the ISF's rms of each other at slow_cold and 0.9% at fast_hot_low. Each kick leaves a slow tail of up to 3% of its step that returns over tens of ns, so every kick was read on top of the tails of the kicks before it, and each kick's phase was taken from the reference run, though the kicks before it had moved the kicked run by up to 51 mrad. The bench now repeats every kick at minus twice its charge in a second run and compares each kick with its own repeat, each at the phase where it landed in its own run. It also reads the frequency before the DC step in the reference run, because the last three kicks moved the kicked run's frequency in that window by 56 and 67 kHz. The bench reads 2.9%, 3.9% and 2.2% at typ, slow_cold and fast_hot_low, with estimates of 1.32, 0.97 and 1.66 ps, so fast_hot_low misses random_jitter.
- **The stress bench did not finish at slow_cold and ss_bcs at 1.26 V.** Newton, gmin stepping and source stepping all failed on the oscillator decks there (band 15 at slow_cold, band 0 at ss_bcs), and ngspice's fallback, a transient from rest, did not end within an hour. The stress decks now take `.options rshunt=1e12`, with which gmin stepping finds the operating point, and every corner runs in about 80 to 90 s. The shunt also changed the divider's state at the operating point, and at skew_sf the PMOS pair of div6's release latch then read 1.68 V against its bulk, because HOLD tied low never refreshes the node between them and it kept a charge that swung it down to -0.42 V. The stress deck therefore holds the divider from rest and releases it at 5 ns, as the band search does, and skew_sf reads 0 again.

## Hold path and divider restart

- **The preset run's 4 us left every held VCTRL 3.0 to 3.5 mV short of its preset,** because the held path (ladder tap, selector, hold switches and the 22 pF of C1) settles with a 0.93 us time constant at typ. The run now lasts 10 us, which leaves 4 uV.
- **The loop sequence on behavioural blocks stopped at the end of its first held run** with "Timestep too small" at the stop time. The loop step of 1/120 GHz does not divide the 250 ns run exactly, and the remainder of about 1e-23 s at the end is refused once XSPICE blocks are in the deck. With an 8 ps step the same sequence runs through.
- **Taken straight, HOLD let FB's first edge come up to a CNT period early.** HOLD falls at any phase of CNT, and the divide-by-3 counted from the first CNT rising edge after it, so the first error lay between -3.1 and +0.2 ns at typ and VCTRL dipped to 0.39 V after release. HOLD now reaches the restart gate through a latch that is open only while CNT and t_master are both high, the last quarter of CNT's high phase, so it is taken on CNT's falling edge and never changes near a CNT rising edge. FB then comes on the third CNT rising edge after that falling edge. Over five phases of HOLD the first edge reads -1.08 to +1.59 ns against the nominal 10 ns at typ and -0.94 to +1.73 ns at slow, and the model's cold start (fb_restart "cnt_falling") keeps VCTRL within 0.60 to 0.72 V at typ and 0.47 to 0.74 V at slow. The latch brings div6 to 56 devices, six over its budget, and adds 0.8 uW and 5 ps of FB delay at typ.

## TSPC retiming stage

The TSPC's QB falls one stage after the clock's rising edge and rises two stages after it, so CK2 taken from QB was high for 63% of its period at typ and 68 to 70% at slow. CK2 now comes from a clocked inverter that reads QB while CKV is low, so both of its edges follow the clock's falling edge by one stage.

- **With the 3 um tank buffer the retiming stage stopped at slow and -40 C.** The stage's clock gates (its inverter for CKB and one PMOS) slowed CKV, whose low level rose from 0.07 to 0.19 to 0.32 V, so CKB swung only to 0.6 to 0.75 V and Z never fell. With smaller clock devices (0.5/1 um) the core divided by 3 there. The buffer NMOS and its dummy are 4.5 um, which brings CKV to ground at every corner, and the dummy load now carries the stage's clock gates too.
- **CK2 read 46.0% at slow in band 0 (2.52 GHz).** QB's rise through Y came after the clock's falling edge, so the retiming stage passed its late edge on. A PMOS for QB of 3 and 4 um (2 um before) brought it to 48.1 and 48.4%. Putting the clock devices at the rails instead of at Z read 1.7% lower again, because late data must then charge the stack's inner node.
- **The stage's pull-down NMOS sets the centre steeply.** With the 4 um PMOS, 1.0 um read 48.2 to 49.7% at three test points, 1.2 um 50.0 to 53.0% over the whole set and 1.5 um 52.0 to 53.3%, and 1.1 um reads 49.2 to 52.0% over the five corners, both band ends and slow at -40 C (free-running oscillator deck with the vreg, 40 ns runs).

## Bank bias and start-up

- **Off bank switches stood past the kit's 1.6 V limit.** Their source and drain sat at VDD through the bit's inverter, and the tank swing rode on top through the bank capacitor, so the drains peaked at 1.62 V at typ and 1.70 V at fast with the gate at 0 V. The inverters' PMOS now take their source and well from VBANK, a divider near mid-supply decoupled by 1 pF. With equal resistors VBANK read 0.56 V in band 0 at typ, 40 mV under its open-circuit level, because the off branches pull it down, and the trough of SP3 came to 0.06 V. The divider is now 46 and 58 kOhm, which puts the off switches' drains between 0.13 and 1.08 V at typ and between 0.18 and 1.17 V at fast and 1.26 V.
- **The kit's safe-operating lines come from the operating point too.** With SWSOA on, the Newton steps from the tank's kick print lines such as Vgs = -9 V on the cross-coupled PMOS, which no device ever sees. The stress bench reads the lines only after the tank has settled, between two marks that the deck echoes to the log, and a sentinel device outside the IP, driven past its gate-bulk limit at the end of every window, shows that the check was on.
- **VDDQ takes about 10 us to come within 1% of its final value,** against the logic's wait of 0.64 us. At rest the replica carries no current, so the reference filter (200 kOhm, 14.7 pF, 2.9 us) starts at about 0.89 V instead of 0.63 V, and the rail follows it down after overshooting to 1.19 V. The replica itself settles in about 3 us, because the 20 uA from IREG slews the source gate and its 3000 um MOS capacitor. The count is within 1/384 of its final value about 7 us after EN at typ. Open.
- **The PFD's reset NAND device xmnresetup reached Vds 1.61 V at skew_sf and 1.26 V.** When both flops reset, upint and dnint fall together and kick the NAND's stack node 0.38 V below ground, where it stayed with no path back but leakage while the NAND output rose to VDD. A weak long NMOS (0.15/4 um, gate on VDD) now returns the stack node to ground, and each strobe copy has the same device so that it still copies the reset path. The stress bench reads 0 at all five corners at 1.26 V, the pulse widths of the stress deck moved by under 5 ps, and the lock detector's threshold at typ stays at 31 ps.
- **The start-up bench found no operating point at slow and 125 C** (CI run of f338f73, "timestep too small" in the rest deck) once the symmetric divider and the output buffer were widened, with `rshunt` at 1e12 Ohm. At 1e10 Ohm the same deck converges. That shunt leaks 0.1 nA from each node, against the 2 uA that charges the quiet rail's start-up timer.

## Control logic on the fitted loop

- **The end band reaching 1.6 counts beyond the target at VHI raised `search_fail` in the model at typ.** The end recount started 16 cycles after the preset moved from VMID to VHI, but C1 follows the preset with the hold path's 0.93 us time constant, so VCTRL averaged about 40 mV short of VHI over the 256-cycle window and the count came out about two counts low. The recount now waits 320 cycles (3.2 us, about 3.5 time constants at typ).
- **Released on CNT, the first FB edge comes up to a third of a period early.** The divider's restart lets FB rise on the third CNT edge after HOLD falls, and HOLD falls at any phase of CNT, so the first error lies anywhere from -3.1 to +0.2 ns at typ. VCTRL then dips to 0.39 V in the model's cold start at typ, and to 0.30 V over 40 divider phases at each reference in the model alone, below the 0.40 V end of the window, while its peak stays at 0.64 V. Open. In the same model run, HOLD retimed on CNT's falling edge gives -1.5 to +1.8 ns and 0.46 to 0.75 V, and a restart of the whole chain from the release gives +1.4 ns and 0.60 to 0.73 V.
- **At ff_wcs the cold start at 102.5 MHz locked in 21.49 us against 20.** The top band reaches the target only about 16 MHz short of VHI there, so the search ended on band 0 and counted it again at VHI, waiting 320 cycles for C1 before a 256-cycle window. C1 only moves towards the preset, so a count taken on the way can show that the band reaches the target but never wrongly show that it does not. The end band is now counted first 58 cycles after the preset moves, and the loop is released at once if that count reaches nominal. Only a short count is repeated from 320 cycles on and can raise `search_fail`, and an end band whose VMID count already lies on the target's side is not counted at the preset at all. The cold start now locks in 18.94 us at ff_wcs and 17.04 us at ss_bcs (19.72 before).

## Ripple bench

- **Against the ideal clock the quiet floor read 3.2 to 4.1 ps at typ.** The whole deck starts in step at the pins with the tank about 0.2 MHz below its held frequency (start_offset_mhz -0.19 to -0.21), and the loop pulls that in with a time constant near 150 ns, so over the quiet window CLKOUT still runs 32 to 41 ppm slow. About a least-squares line the same window reads 0.67 to 0.78 ps, so the floor is read about a line and the drift is printed beside it (quiet_ideal_ps, quiet_drift_ppm). An exponential fitted to the pull-in puts the floor under 1 ps against the ideal clock only after about 0.5 us of settling. A start without the offset would remove the drift without the longer run, and is not built yet.

- **Started from the stored lock state at the REF-to-FB gap that a run from rest had settled on, the ripple run held its quiet window at typ and fast but not at slow** (runs outside CI on the tree of 1d11e0d, one held run each). At typ, started 16 ps apart at the PFD's flops, the quiet window read 0.30 ps against the ideal clock with a drift of 0.4 ppm, and sij_ps 6.57, in 578 s (3.83 ps, -39 ppm, 7.06 ps and 1521 s from rest in CI). At fast, 12 ps apart, it read 0.33 ps, -2.2 ppm and 6.31 ps in 607 s. At slow the whole deck starts 0.44 MHz below its held run (0.20 MHz at typ, 0.10 at fast), so from 8 ps the gap walked to 17 ps and back to 9.5 ps and the window read 8.4 ps, 85 ppm and sij_ps 12.66. With VCTRL also started 2.8 mV higher the start offset fell to +0.04 MHz, but the gap then walked steadily from 8 to -14 ps over 270 ns while C1 fell by 0.5 mV, reading 8.7 ps and sij_ps 10.76. So the held run's lock voltage is not the free deck's at slow, and the difference moves during the first 300 ns. The likely cause is the supply current that the enabled PFD and pump add through the 1 Ohm, times the oscillator's pushing of about -170 MHz/V, which the quiet rail's reference is to cut, but it is not confirmed. The ripple bench stays on its start from rest.

- **After 1.2 us of settling the quiet window met 1 ps against the ideal clock at typ and fast but not at slow** (signoff sim of the ripple bench at the loop's step on the tree of ed9f263, schematic with the extracted clkout, folders `build/try/ripple_CORNER`). It read 0.182 / 1.983 / 0.888 ps at typ / slow / fast with drifts of +0.65 / -19.7 / +8.1 ppm, and sij_ps 7.157 / 9.101 / 6.982 ps, in 25.9 / 27.6 / 28.1 minutes of wall time with two runs side by side. At typ the REF-to-FB gap at the pins reaches its static 13.7 ps by 0.4 us and stays there, and at fast it peaks at 12.1 ps near 0.5 us and is still falling by about 0.7 ps every 100 ns at 1.2 us. At slow the tank rises from 105 kHz low to 233 kHz high by 0.3 us and is still 45 kHz low at 1.2 us, while the gap swings from +6 to -29 ps and is coming back at about 2 ps every 100 ns, so the loop follows something that moves by itself for over 1 us rather than only pulling in the start's offset. The slow corner's held runs show it. The first secant step (0.600 to 0.568 V) is followed by a rise of 64 kHz over the next 40 ns, and each later small step gives back about half of its own effect within 40 ns, the creep of VDDQ that the held-run code already names. So the loop starts on the tail of the presets' own steps. A second run at slow closed its held runs in once more from a run from rest at the hold found, to 0.05 MHz (tree of d1b6599, folder `build/try/ripple_slow_trim`). It needed seven more held runs, the last still drifting by 0.011 MHz in 20 ns, and it read quiet_ps 1.903 ps at -18.8 ppm and sij_ps 9.536 ps (start offset -0.42 MHz) in 37.6 minutes, so the relaxation does not come from the first large step alone. The second close-in is therefore taken out of the bench again. The same bench at 100 steps a cycle (`VQC_RIPPLE_STEPS=100`, folder `build/try/ripple_typ_100`) read sij_ps 6.716 and quiet_ps 0.137 ps at typ against 7.157 and 0.182 ps at 50 steps, 0.44 ps apart, in 42.3 minutes of wall time.
- **At slow, 2.0 us of settling still left the quiet window at 1.47 ps against the ideal clock** (the third attempt at the row at slow, signoff sim of the ripple bench with `VQC_RIPPLE_SETTLE_US=2.0` on the tree of a8c57c2, schematic with the extracted clkout, folder `build/try/ripple_slow_2p0us`). It read quiet_ps 1.473 ps at -14.56 ppm, quiet_line_ps 0.179 ps and sij_ps 8.745 ps, with the same band 4, preset 0.576 V and start offset -0.45 MHz as at 1.2 us, in 41 minutes of main run after 9 minutes of presets. A run beside it at 3.0 us (folder `build/try/ripple_slow_3p0us`, 57 minutes of main run) read 0.833 ps at -7.46 ppm and sij_ps 7.822 ps. Read from its waves with the quiet window started every 0.1 us, the drift stays between -11 and -26 ppm from 1.0 to 2.3 us while the largest REF-to-FB gap falls at a steady 1.5 to 2 ps every 100 ns from 28.9 ps at 0.9 us to 3.5 ps at 2.4 us, and from 2.4 to 3.0 us the window reads 0.58 to 1.33 ps (1.325 ps at 2.7 us), so the loop is still moving at 3 us and 3.0 us meets the row only at some starts. A phase error that falls at a steady rate for 1.5 us means that VCTRL is still ramping to hold the tank against something that moves it at constant VCTRL with a time constant of several microseconds; the held runs' give-back after each step (the creep of VDDQ, above) is the likeliest, and none of the saved vectors (REF, FB, CLKOUT, CKV) shows which node it is. The bench keeps 1.2 us, the row stays open after its three attempts with its best figure, and the next step is a run that saves VDDQ, the varactor gates and VCTRL at slow to find the slow node and shorten it at its source.
- **The slow node at slow is the quiet rail, started above its settled level.** The same ripple run at slow with VDDQ, the reference filter's node vref, VCTRL, C1's top plate, the varactor gate bias VGP and IVCO saved as well (tree of ebf761d with only the saved vectors added, outside CI, folder `build/try/ripple_slow_nodes`) read the same quiet_ps 1.983 ps and sij_ps 9.101 ps as CI. Averaged over 50 ns every 100 ns, VDDQ falls from 1.0266 V at the start to 1.0173 V at 1.2 us and 1.0170 V at 1.3 us, by 1.45 mV in the first 100 ns and still 0.28 mV in the last, about 13% less each 100 ns over the 1.3 us saved (a time constant near 0.7 us there; the reference filter's own 200 kOhm and 14.7 pF are near 3 us, so a longer tail may follow). vref falls from 0.5955 to 0.5912 V in the same way, and VGP follows VDDQ within 0.1 mV. The held runs' state has vref at 0.5956 V where the replica that feeds it through the filter's 200 kOhm sits at 0.5735 V, because their 250 ns run from rest and 60 ns held runs are far shorter than the rail's settling. With the rail's pushing of -172 MHz/V the 9.3 mV fall to 1.2 us lifts the tank by about 1.6 MHz, and the loop holds it by moving VCTRL from 0.5765 to 0.5693 V and C1 from 0.5760 to 0.5723 V over the same 1.2 us, so C1 is still moving when the quiet window opens. In the product the quiet rail has settled well before release (the start-up wait and the search take 16 us), so this drift belongs to the bench's start, not to the loop. The mend is at that start: the held runs should begin with VDDQ and vref settled, for example from a run of the bias and the quiet rail alone long enough to settle them at the corner, and the creep after each held step should then go as well. That needs the ripple and loop benches again at every corner.
- **The quiet rail was not above its level: the held runs handed its source gate on at the wrong instant, and the REF source lost resolution past 1 us.** The held runs' own waves at slow (tree of a8c57c2, folder `build/try/ripple_slow_3p0us`) show the regulator's source gate rippling by 11.5 mV at CK2 (1.2 GHz) on 1 Ohm, in step with the tank, with VDDQ rippling by only 2.5 mV. The state was taken at the last peak of the coil current, which caught the gate near the bottom of its ripple, so each held run of a chain started it lower (0.7383, 0.7274, 0.7179, 0.7092 V at the starts of the second to fifth runs), and only the gate's microsecond filter takes that back. Through IREG that raised the replica's bias and pulled the replica from 0.596 to 0.575 V, which is the 0.5735 V found above, and the main run then followed the rail's recovery. Two mends were tried on the same corner (signoff sim of the ripple bench at slow, schematic with the extracted clkout, 1.2 us of settling). Handing the quiet rail's nodes on as their means over the last 20 ns read quiet_ps 0.254 ps at -0.92 ppm and sij_ps 7.853 ps, but the source gate still fell 0.9 mV a held run and the REF-to-FB gap was still moving at 1.2 us (folder `build/try/ripple_slow_mean`). Leaving the quiet rail and its regulator out of the handed state, so that each run takes them from its own operating point as it takes the bias, moved VDDQ by 0.2 mV and C1 by 0.05 mV over the whole 1.3 us, and the gap stood at 4.9 ps from 0.4 us on, but the run read 0.973 ps at +8.7 ppm (folder `build/try/ripple_slow_B` of a copy of the tree with VDDQ, vref, VCTRL, C1, VGP, IVCO and the source gate saved). Its gap stepped by 0.41 ps in one cycle at exactly 1.000 us: the REF source's PWL times had seven significant digits, so past 1 us its edges were rounded to 1 ps instead of 0.1 ps, and the loop followed that phase step into the quiet window. The times now have ten digits (`bench/common.py`, `tests/test_pwl.py`), and the held runs leave the rail out (`bench/loop_bench.py`, `tests/test_tank_nodes.py`). With both, the ripple bench read quiet_ps 0.214 / 0.184 / 0.118 ps at typ / slow / fast with drifts of +0.94 / +0.25 / +0.43 ppm and sij_ps 7.266 / 7.798 / 6.616 ps (tree of f864143 with these changes, folders `build/try/ripple_CORNER_B`). Read from the same waves, the quiet window started at 0.6 us reads 0.137 / 0.198 / 0.138 ps and every start from 0.6 to 1.2 us within 0.214 / 0.198 / 0.341 ps, so the bench now settles 0.6 us and its main run is 0.8 us long instead of 1.4 us. The lock-states table was written again for the loop bench, whose stored rows held the rail's nodes (`make lock-states`).

## Lock detector

- **LDET read a fault with REF and FB in step at ss_bcs and slow_cold, and its threshold widened to 65 to 75 ps at fast_hot_low and ff_wcs.** The strobe was its own clock through one rhigh RC into a large PMOS gate and a starved NMOS, while the in-step UP pulse ends after six gate stages and the reset's rhigh RC, so the two drifted apart with the passives and in the cold. Each strobe is now a copy of the reset path driven by its own clock (the flop's clocked stack, upint, the reset NAND, the same rhigh RC and sensing PMOS, the clear device and the store's pull-up, sized as the originals), followed by one inverter. The ldet bench reads thresholds of 31 ps at typ, 37 ps at ss_bcs, 37 and 43 ps at slow_cold and 25 ps at fast_hot_low.
- **A copy that stopped at the clear device fell too early.** With the strobe taken straight from the copy of the clear device, it fell 50 to 100 ps before upstore rose, and LDET faulted in step at typ. Lengthening that copy's resistor from 6.5 to 8 um gave 18 to 23 ps at typ but under 10 ps at slow and skew_fs, because the missing gate stages scale with the transistors and the added resistance does not.
- **The duty bench found no operating point in one mismatch sample at slow and -40 C** (NaN from the bias's folded node, with the TSPC's and the divider's dynamic nodes floating at the start). The duty deck takes `.options rshunt=1e12` as the ldet deck does, and that sample reads 48.92%.
- **The ripple bench at slow stopped in its presets with this TSPC and the 4.5 um buffer.** Six held runs ended 0.123 MHz below 2.4 GHz against the 0.1 MHz allowed, the tank moving only 28 to 126 MHz/V from one run to the next, so the quiet floor was not read. Whether the buffer or the TSPC has a part in it is not known yet.
- **The sampler's discharge devices xmnupdischarge and xmndndischarge reached Vgd 1.61 V at slow_cold and 1.26 V** (1.52 V at typ, 1.58 V at ss_bcs). After a fault reading nothing drove upprobe, so upstore's rising edge at the end of the UP pulse lifted it 0.26 V above VDD through the probe device, and the strobe's undershoot at its next rise did the rest. upprobehead floated the same way and was lifted to 1.55 V by upsample's turn-off whenever upstore was high. A minimum keeper from upprobehead, driven by an inverter on upprobe, now holds a fault reading at VDD until the strobe rises, and a minimum PMOS on its own inverter of upstore ties upprobehead to VDD. Each strobe copy carries the same gate load on its store node. The first keeper at 0.3 um raised the threshold at typ to 43 ps, an NMOS that emptied the head while the strobe was high took it past 55 ps, and a head hold driven from upint moved the pump's zero by 1.3 ps, so upfault, uppass and upkeep went to minimum width to offset the keeper's load. The threshold stays at 31 ps at typ and 49 / 43 ps at slow_cold, the pump's net charge at typ moved from -0.175 to -0.168 fC, and the stress bench reads 0 at slow_cold with the discharge devices at Vgd 1.39 V.

## Quiet rail start-up

- **VDDQ took 8 to 13 us to come within 1% of its final value** (see "Bank bias and start-up"). A transmission gate (4 um NMOS, and 4 um PMOS in the filter node's own well) now shorts the filter resistor while a timer runs. The timer is 7.4 pF charged by a 1/10 copy of IREG, so it only starts once the source gate has slewed, and two inverters drive the gate from it. The gate opens 2.8 to 3.6 us after EN. In the start-up bench VDDQ is now within 1% after 2.00 us at typ, 1.59 us at fast, 1.96 us at skew_sf, 2.28 us at skew_fs, 2.55 us at slow and 2.41 us at slow and -40 C, and the start-up is ready when VDDQ is. The block bench reads the same VDDQ, 1.05435 V at typ, and 21.50 dB of rejection at 20 MHz against 21.52 dB before (17.69 against 17.71 dB at slow). The timer's leak adds 0.7 uW.
- **A PMOS bypass alone stayed half on.** With its gate on the timer and both ends near 0.5 V, it had only 0.5 V of drive at slow and -40 C, and the filter still lagged the replica by 13 mV at 4 us (4.7 us to 1%). The NMOS and PMOS pair with full-rail gate drive reaches 1% at 2.4 us.
- **The timer's leak was as strong as its charge.** The always-on NMOS (0.15 by 40 um) that re-arms the timer draws 0.34 to 0.96 uA over the corners, against 1 uA from a 1/20 copy of IREG. At fast a small mismatch could stop the timer below the inverter's threshold and leave the filter shorted for good, so the copy is now 1/10. Note that after EN falls the timer needs time at rest to re-arm, because IREG returns to VDD only as the source gate recharges (6.9 to 20.8 us from fast to slow before the bypass acts again, see Cold start from 0 V). A shorter rest gives a shorter bypass or none, and that start is as slow as before.
- **The start-up bench's whole deck finds no operating point at slow and -40 C,** with the previous regulator as well. Newton fails in the bias (nfold, sink or ngate, changing with unrelated device sizes) and the pseudo-transient ends in NaN. With `.options rshunt=1e12` in that deck it converges, and the figures at slow and -40 C above come from a bench with that option.
- **The start-up bench found no operating point at skew_fs once the stress decks held the divider from rest.** The start-up bench takes its divider line from the stress bench, so it too held div6 until 5 ns, and the rest deck's operating point failed at skew_fs in CI (Newton, gmin and source stepping and the transient from rest). The start-up bench now asks for the divider unheld, with the restart hold tied low as before, and reads 2.27 us at skew_fs and 2.05 us at typ.

## CI time and the loop run's length

The whole CI took about 500 CPU-minutes on a clean clone of another machine of this kind, against about 300 aimed for. Three cuts were tried. The loop run went from 2.0 to 1.2 us, where the model's replay of the slowest corner settles within 10 ps, but the transistor loop with the retimed TSPC, the strobe copies and the divider restart rings more slowly than the model: at fast the error crossed zero at 0.3 us, fell to -27 ps at 0.6 us and stood at +22 ps and rising at 1.1 us (lock_error 25.1 ps, model_error_pct 27.6%, against 10.4 ps and 9.4% before), so the run is back at 2.0 us and the cause is not found yet. The ripple run went to 100 steps a cycle and two ripple periods (0.4 us), which reads sij_ps within 0.23 ps of 200 steps at typ, and the duty runs to a 4 ps step over 40 ns (duty within 0.0003%). The pump's gain comes from one stepped run. The estimate after them is about 450 CPU-minutes.

The CI run of f338f73 took 473 CPU-minutes and 73.5 minutes of wall time. With the static offset gone the loop settles by about 1.5 us, so the run is 1.6 us, and the loop and jitter benches fit the model without the detector's threshold sweep. A lock-detector deck with a 20 ps largest step in place of the fixed 2 ps ran nine times faster but moved the threshold at typ from 31 to 38.5 ps, so the fixed step stays.

The loop and ripple benches spent 10 to 14 minutes a corner on their presets before the main run: the band search, a 250 ns run of the whole deck from rest and two to five 60 ns held runs. The loop bench now starts the held runs from the lock state that an earlier run at the same corner and step ended on (`bench/lock_states.json`, written by `make lock-states`), where the search picks the same band, and one held run then lands within 0.1 MHz. At typ the loop read 1.87 ps and model_error_pct 5.79% (1.88 ps and 5.75% from rest), The ripple bench from a stored state read 7.19 ps at typ against 7.06 ps, in 654 s of user time against 1417 s of wall time in the CI run of dee21e5. In the CI run of 6be7e7f, though, it read 12.58 ps and a floor of 1.08 ps at slow (limits 12 and 1) against 11.01 and 0.91 ps from rest, with its held run 0.08 MHz below target instead of 0.06 MHz above, because both windows still carry the loop's pull-in. So the ripple bench starts from rest again, and the CI run took 482 CPU-minutes, with two crossing runs of the stress bench beside it. The vco bench's band runs went from 50 and 50 ns to 45 and 40 ns, which keeps every band end within 0.2 MHz at typ and slow. At 40 and 35 ns the overlap moved by 0.3 points and at 30 ns the band ends by up to 1 MHz, so this saves only about a minute a corner. The model's pump deck gained a read cycle for its settling check, about 8 s a fit.

- **The CI run of 6587f88 took 125.3 minutes and 840 CPU-minutes, past the 120 minutes of CI even on this machine** (clean clone, empty HOME, exit 0), against 79.6 minutes and 499 CPU-minutes for 9878161. The benches' wall times add to 803 minutes: pump 168, ripple 129, loop 115, model 73 and its planted fault lpf_c1_one_plate 55, vco 66, drift 58, duty 25 and the drawn block's 11, vwin 30, ldet 22 and its fault 18, jitter 17. The growth comes from three runs added by the loop-as-built work. The pump bench's three charge-curve runs (0.40, 0.60 and 0.80 V, out to 300 ps of each sign) run in each of its ten mismatch samples as well as at the five corners, and take about 7.7 of the 10.6 minutes of a sample's run (typ sample 1), where the samples judge only the in-phase net charge of reference_spur_mismatch. The ripple bench's 1.2 us of settling makes it 40 to 46 minutes a corner beside the other benches. The drift bench's ten runs at the temperature ends take 58 minutes. No cut was made in this run. The first to try is the charge curve at the corners only, about 77 minutes of bench time; the split of the model bench, which would let lpf_c1_one_plate rerun only the fit, needs a change of the lock, which names the rows it judges by the model bench's figures.
- **The first two cuts.** The pump bench now runs its charge curve at the five corners only, where the model bench's and the record's curves are read; in a mismatch sample it runs the in-phase net charge and the spur's decks alone (`Setting.mismatch` reads the kit's mismatch sections in the header). Beside the typ corner's 496 s, a sample took 138 s instead of about 640 s (signoff sim of the pump bench at typ with two samples, folder `build/try/pump_typ_s2`). The ripple bench settles 0.6 us instead of 1.2 us once its start was mended (ripple bench, above), and its held runs close in two or three runs instead of five. The bench time-outs (`minutes`) were raised to at least twice the longest run of 6587f88's CI for the model, pump, jitter and vco benches, and the ripple bench's lowered to 60.
- **With both cuts the CI run of 249172b took 101.1 minutes and 651 CPU-minutes** (clean clone, empty HOME), against 125.3 and 840 for 6587f88. The benches' wall times add to 615 minutes: loop 90, pump 84 (the ten samples 29 of it), model 70 and lpf_c1_one_plate 54, ripple 62, drift 58, vco 52. It is still above the 499 CPU-minutes of 9878161, whose benches gave loop 100, ripple 81, model with its fault 82 and vco 60: the drift bench (58) is new, and the model bench with its fault grew by 42 minutes with the cold starts and the charge curves. The next cut is the model bench's split, which waits for a change of the lock.

- **The held places took CI to 114.4 minutes and 815 CPU-minutes** (CI run of 6efec63, clean clone, empty HOME), against 77.4 and 531 for b6011c6. The model bench runs about twice as much with the six held places a corner (23.5 to 31.3 minutes a corner beside the other benches). The held-band loop run first had a bench of its own, whose rows, being the project's, queued it behind every locked row's runs, so it would have ended CI. It now runs in a thread beside the loop bench's own run at -40 C, and the loop run at fast took 71.2 minutes. The drift bench's ten runs went into the model bench, and the planted filter fault reruns the model bench at typ alone (12.6 minutes). The open cuts are in `signoff/pending` (ci_time).
- **On CI's own machine the tree of a482249 did not finish within its 7200 s.** The clkout sign-off passed and the PLL's was stopped during its spec check. This machine had read 114.4 minutes for 6efec63, so CI's machine ran at least 5% slower, as the 4874 s against 77.4 minutes of b6011c6 and the 7133 s against 101.1 minutes of 249172b had shown. Three cuts followed. (1) The model, coldstart, loop and jitter benches fitted the loop at a corner from decks that differed only in their step count and charge-curve offsets, so each simulated its own copy. They now ask for the same decks, so the coldstart, loop and jitter benches fit the window at nine points instead of five and the model bench takes its slopes near lock from the whole charge curve (`model_bench.fit_runs`: the window at 50 mV steps, the pump's currents past the window, the whole charge curve), and `bench/deck_cache.py` runs each one once a tree, keyed by what it simulates. The coldstart bench at typ then took 4.3 minutes and 5.3 CPU-minutes alone, its fit read from the model bench's runs, against about 13 before, and printed the same lock time (16.605 us, build/try/cut_cold_typ). (2) The landing at the held places' search end runs at five points of 0.1 V instead of nine of 50 mV: on the nine-point runs of the CI run of 6efec63 the eighteen landings of the five corners read from the five points within 0.72 mV of all nine. (3) The planted filter fault reruns the model bench at typ, and with the cache only the decks that reach the filter run again. The model bench alone read bandwidth 1.1038 to 1.9346 MHz and phase margin from 56.22 deg at typ, 0.3666 MHz and 28.87 deg at fast and 1.5686 to 2.1516 MHz at slow (build/try/cut_model_CORNER, its fit now with the whole charge curve). A fourth cut, the held places at the corner's own temperature taking the pump's slope from the fit's curves instead of a run, was taken back: at slow and 0.73 V the fit's curves, 0.2 V apart, read 38.12 uA where the run there reads 41.32 uA, and the bandwidth 1.5686 MHz where it is 1.7038.
- **The CI run of 55acdb9 failed on three time-outs that sharing the machine caused.** A trial tree's bench runs were started beside it and reniced to 19, but the kernel schedules each session as a group of its own and shares the cores between groups, so for the first 46 minutes the CI got about half of the machine (load 20 to 25 on 8 cores). The vco bench at typ and slow then ran past 35 minutes and the ripple bench at slow past 70, where the CI run of 6efec63 had read 15.9 and 32.0 minutes. Every other item passed or stands on `signoff/pending`, the planted faults were caught, and with the deck cache the filter fault's rerun took 6 s instead of 12.6 minutes. Writing 19 to `/proc/PID/autogroup` of the other session's processes gave CI about 95% of the cores from then on. The vco and ripple time-outs are now 70 and 140 minutes, twice what that run read, and the loop's 220.

- **The CI run of 68a96dd took 120.6 minutes and 890 CPU-minutes alone on this machine** (clean clone, empty HOME, exit 0), where the tree of d3abeee had finished on CI's machine in 6867 s. The loop bench was the longest at 92.5 minutes at fast, and the jitter bench, queued after the pump's samples, ran last for 22.7 minutes with its tank noise deck grown to 480 points. That deck now runs as two decks of half the phases side by side. The ripple bench's stored lock states took its presets from about 27 minutes under contention to 3.3, but every bench still shared the 8 cores at a load of 15 to 20, so its corners took 34.7 to 38.5 minutes.
- **On CI's own machine the tree of 97bd837 did not finish within its 7200 s, and the same circuit and benches (CI run of 089da4f) took 96.6 minutes and 689 CPU-minutes alone on this machine** (clean clone, empty HOME, exit 0), against 62.8 and 463 for 7059709. The benches' wall times add to 729 minutes: loop 195 (72.8 minutes at fast, 62.6 at typ, 59.9 at slow, of which the 1.6 us settling run of the whole deck took 57 minutes at typ and at fast), pump 100 with its samples, model 99, vco 92, ripple 91, duty 52, coldstart 38 and startup 29. The specification allows two runs in place of a lock run that takes over 30 minutes a corner, so the loop bench now runs the whole transistor deck for 0.3 us started in lock, whose last 20 reference cycles give the lock rows and power, and the settling from the 250 ps error for 1.6 us with the oscillator and dividers behavioural (`bench/settling_chain.sp`, the oscillator tuned by the model's table of the band and loading VCTRL with the fitted varactor capacitance), which the model replays. The held-band run at fast stays one whole-deck run, because its rows judge a settling at the flat end of the varactors. Three chains were tried for the settling run. XSPICE blocks joined by analog bridges stopped at 77 ns on a step too small at the behavioural output buffer. A chain that passed the oscillator's phase down as a node voltage, with no event in it, ran slower than XSPICE blocks joined by digital nets at the same step, and it is the last that stands. At typ, with a fixed 0.6 pF on VCTRL, its settling run read model_error_pct 0.65% at 8.3 ps, 0.54% at 12.5 ps and 1.03% at 25 ps, in about 600 (under load), 463 and 336 s, so it runs at 12.5 ps. With the fitted 0.85 pF it read 1.77% (settling run outside signoff, model fitted in the CI run of 089da4f). Run by signoff sim at typ and slow (tree of 9fa56b9, the model's fit and the presets read from the deck cache of the CI run of 089da4f), the loop bench read lock_error 2.15 and 6.52 ps, lock_drift 1.63 and 3.36 ps, power 12.500 and 10.984 mW and model_error_pct 1.77 and 1.08%, where the CI run of 089da4f read 2.15 and 2.63 ps and 1.64 and 3.61%. Started in lock, the whole deck still pulls in the tank's start offset of -0.21 and -0.20 MHz over its 0.3 us, which is most of the lock error at slow. The held band's presets now start from a stored lock state of their own (`bench/lock_states.json`), which saves the 250 ns run from rest and two or three held runs, about 17 minutes beside the other benches. The CI run of fbf3b9c then took 73.8 minutes and 516.6 CPU-minutes (clean clone, empty HOME, exit 0, with a loop bench run outside CI sharing the machine for its first 30 minutes). Its loop bench took 108 minutes of bench time against 195, 50.9 minutes at fast, where the held-band run of the whole deck is now the longest, and it read lock_error 2.15 / 6.52 / 0.55 ps, model_error_pct 1.77 / 1.08 / 0.53% at typ / slow / fast and held_lock_error 35.63 ps from the stored held state. That is still over twice the 240 CPU-minutes, and the remaining cuts are listed in `signoff/pending` (ci_time).

## Static phase offset after the divider-chain and detector changes

With the retimed TSPC, the strobes that copy the reset path, the mid-supply bank bias, the filter's own HOLDB, the restarted div6 and the quiet rail's start-up timer, the loop bench at 2.0 us (CI run of be3146e) settles to a static offset at the PFD's flop clock pins of +18.1 ps at typ, against about +3 ps before, and reads 27.85 ps at fast against 25 (10.4 before); slow reads 5.5 ps. model_agreement reads 27.6% at fast and 16.1% at typ (9.4 and 5.4 before), because the model's replay, fitted to a net charge of -0.14 to -0.25 fC, settles toward a small negative offset. At typ in lock the ports are 4 ps apart (FB first) while the pins are 18 ps apart (REF first), and FB's rising edge at the port takes 61 ps from 20 to 80% against REF's 16 ps, so the FB input buffer adds about 22 ps more than the REF buffer. The pump bench, which drives both inputs through kit buffers, reads its zero-charge point within 5 ps of the pins aligned, so the 18 ps in the loop needs about 0.9 fC a cycle that no bench accounts for. The loop at typ with one block at a time taken back to its earlier netlist placed it. The earlier PFD read 18.6 ps and the earlier quiet rail 18.2 ps, but the earlier TSPC and oscillator together read 0.5 ps (model error 3.2%). VCTRL leaked under 12 nA in the held runs either way, so no DC path was to blame. The varactors draw their charge from VCTRL at twice the tank frequency and leave about 57 mV peak to peak on it, and the retimed TSPC moved the FB edge, and with it the pump's pulses, to another phase of that ripple. A pump deck with the pins aligned and the same ripple coupled onto VCTRL through 0.65 pF read +0.66, +0.36, -0.60 and -0.45 fC a cycle at ripple phases of 0, 90, 180 and 270 degrees, against -0.005 fC without it. The pump bench holds VCTRL through 1 MOhm with no oscillator, so it never saw this. Slowing FB's edge at the port to 90 ps in the same deck left the zero-charge point at the same pin gap, so the FB edge was not to blame. Two mends were tried in the loop. A 1 kOhm resistor in series with the varactors inside the oscillator cut the ripple deck's spread to -0.05 to +0.02 fC, but the loop still read 19.9 ps at typ (16.1 ps and 19.8% at fast), and the tank swing grew by 3%, so that the varactors reached Vgb 1.62 V at skew_sf and 1.26 V. The switches of `spice/cp.sp` now reach VCTRL through 1 kOhm with 0.2 pF on their side instead (ripple deck -0.08 to +0.11 fC), and the loop reads 5.2 ps at typ and 6.0 ps at fast, with model_error_pct 10.2 and 18.4% (loop bench at 2.0 us, schematic with the earlier extracted clkout). The pump bench's charge slope fell from 50 to 41 uA with the filter while its DC currents stayed, which the model does not take in, so its replay runs a little faster than the loop at fast.

## Cold start from 0 V

- **With band override the loop was released with VCTRL near 0.1 V.** HOLD rose only at the end of the 314-cycle start-up wait, so a cold start with override held C1 (22 pF, from 0 V) for the 16 cycles of S_PRESET alone. Against the model bench's fits, with the model's cold start begun at 0 V, the case `band_override_cold_start` read VCTRL 0.095 V at release at typ and 0.072 V at slow (old logic, run outside CI on the fits of commit bbf7cb0, model). HOLD and VSET at VMID now rise with EN, so C1 charges during the wait, and the same case reads 0.583 V at typ, 0.535 V at slow and 0.623 V at fast (model bench, commit bbf7cb0, model).
- **The search path counted its first band with VCTRL still charging.** Held only from the first search step, VCTRL could lie well below VMID through the first count, so a band up to one step above the target read slow. The same fix holds VCTRL from EN. Note that in the model the old logic picked the same bands at 97.5, 100 and 102.5 MHz at typ and slow and landed as far from VMID as the new one (0.235 and 0.276 band steps), because the model charges C1 with one time constant fitted from 0.3 V to VMID (926 ns at typ, 1181 ns at slow). The landing row therefore does not separate the two in the model at these references, and only the override case does. Its lowest VCTRL after release did move, from 0.4372 V to 0.5531 V at slow.
- **The logic bench's override case required HOLD to be high for at most 20 cycles.** That encoded the old sequence, so it now allows the start-up wait as well, and the new case holds HOLD high from EN to release.
- **The quiet rail's bypass timer re-arms sooner than its comment and the datasheet said (20 to 40 us).** The block deck `bench/blocks/rearm.sp` (bias and quiet rail from rest, EN high for 12 us, low for 60 us, then high again) reads the timer's inverter flipping back 11.3 us after EN falls at typ, 20.8 us at slow and 6.9 us at fast, and the timer within 10% of VDD after 21.6, 40.4 and 13.1 us (schematic, commit b73922e). The comment and the datasheet now give those figures. The first version of the deck kept the divider chain's 6 mA as a fixed 175 Ohm on VDDQ with EN low, which held the start-up kick on, kept IREG sinking through the source gate's resistor and the timer charged, so the bypass never re-armed. The chain stops with EN low, so the deck switches that load with EN.
- **The model's hold path is slower than the transistors' from 0 V.** The block deck `bench/blocks/holdload.sp` (bias, quiet rail, vsel and lpf from rest, HOLD tied to EN, C1 at 0 V) reads C1 at 63% of VMID 382 ns after EN at typ, 491 ns at slow and 300 ns at fast, and within 2.4 mV of VMID at 3.07 us at every corner (schematic, commit e17a033). The model bench fits one time constant from 0.3 V with the bias already running (926, 1181 and 730 ns), because the NMOS hold switches conduct more with C1 near 0 V. The model's cold start is therefore the slower of the two. The same deck reads VDDQ within 9 uV of a copy without the hold path and VMID within 1.7 mV of it at 3.07 us, so the start-up bench, which judges VDDQ, the tank and the count, does not carry that load.

## Temperature in lock

The drift bench (`signoff sim signoff/voltquietclock.toml drift` at each corner, schematic, commit e62ef9a) takes the band that the search lands on at one end of -40 to 125 C and runs it at the other end. From -40 to 125 C every corner stays inside the window, the highest needed VCTRL being 0.7925 V at fast (100 MHz, landing 0.653 V). From 125 to -40 C three corners miss the 0.40 V floor, all from landings 0.06 to 0.07 V below VMID, which is within half a band step:

| Corner | Reference (MHz) | Band | Landing at 125 C (V) | Needed at -40 C (V) | Below 0.40 V by (mV) |
|---|---|---|---|---|---|
| fast | 102.5 | 5 | 0.569 | 0.305 | 95 |
| fast | 97.5 | 12 | 0.593 | 0.358 | 42 |
| skew_fs | 97.5 | 9 | 0.503 | 0.346 | 54 |
| skew_fs | 102.5 | 3 | 0.527 | 0.378 | 22 |
| skew_fs | 100 | 6 | 0.529 | 0.386 | 14 |
| skew_sf | 102.5 | 3 | 0.509 | 0.362 | 38 |
| skew_sf | 100 | 6 | 0.510 | 0.366 | 34 |

The tank moves 16.5 to 24.6 MHz between the ends, about one band step, so a lock half a step below VMID needs about 1.5 steps' worth of VCTRL cold. The cold tuning curve also flattens below about 0.45 V, to 26 to 29 MHz/V between 0.30 and 0.41 V at fast and 36 to 80 MHz/V between 0.26 and 0.37 V at the skewed corners, against 100 to 160 MHz/V in the window's middle, so the last few MHz cost most of the voltage. typ (0.414 V) and slow (0.430 V) pass with little margin.

A wider window is no mend on the low side. At 26 to 29 MHz/V the loop's gain falls to about a fifth of the fitted one, which takes the bandwidth at fast (1.33 MHz at 100 MHz) well under the 1 MHz floor, and the pump's currents are not measured there. The mend is to re-centre the band in lock: when VCTRL leaves a window of about 0.45 to 0.75 V, the logic steps the band by one code towards VMID with the loop closed and `lock_lost` blanked for the transient, which brings VCTRL back by one band step (0.12 to 0.15 V) and keeps it near its landing. The re-centring is now in the logic (`rtl/vqc_recentre.sv`, commit 1115379). While the loop is locked and the band override is off, `vlow` or `vhigh` of the window comparator seen for 64 REF cycles in a row steps the band by one code, up (a slower tank) for `vlow` and down for `vhigh`, never past 0 or 15, and LDET faults and the count check are ignored for the next 1024 cycles. On the nominal model (logic cases `recentre_cooling` and `recentre_heating`, a ramp of the tank to half a band step past the window over 100 us, run folder build/try/recentre_cases4) the step moves band 7 to 8 at VCTRL 0.449 V and band 7 to 6 at 0.752 V. The phase error peaks at 997 and 1033 ps, VCTRL swings 0.449 to 0.604 V and 0.568 to 0.752 V through the step, and the error is back within 25 ps after 157 and 158 cycles, so the 1024 blanked cycles leave about 860 cycles of margin. Against the model as fitted at typ (`tests/cases/model_fit_typ.json`, run folder build/try/logic_fitted_typ) the same cases peak at 1034 and 845 ps and settle within 25 ps after 168 and 151 cycles. The fitted cases at the other corners have not been run. `locked` stays high and `lock_lost` never rises. The core clock runs up to one band step (about 0.8%) off for roughly a microsecond after each step, which the clocked logic must tolerate. A ramp over 30 us lags by 30 ps, at the LDET threshold, and loses lock at an end band, so the cases ramp over 100 us. A real temperature change is many orders of magnitude slower.

With the neighbouring band run at the other end wherever the landed band needs VCTRL outside VLO to VHI, the drift rows judge the VCTRL held in the band the loop ends in (drift bench, schematic, run folder build/try/drift_fast, commit 19c5575). At fast the ladder gives VLO 0.474 V and VHI 0.787 V. From 125 C, bands 12 and 5 (97.5 and 102.5 MHz, needing 0.358 and 0.305 V at -40 C) step to 13 and 6 and hold 0.589 and 0.577 V. From -40 C, band 10 at 100 MHz (needing 0.7925 V at 125 C) steps to 9 and holds 0.676 V. drift_vctrl_min reads 0.530 V and drift_vctrl_max 0.729 V at fast, against 0.305 and 0.7925 V without re-centring. At skew_fs (run folder build/try/drift_skew_fs, same commit, VLO 0.428 V and VHI 0.711 V) every landing from 125 C steps, bands 9, 6 and 3 to 10, 7 and 4, holding 0.510 to 0.525 V where 0.346 to 0.386 V were needed, and band 11 at 97.5 MHz from -40 C steps to 10 and holds 0.636 V where 0.743 V was needed, so the rows read 0.510 and 0.658 V. At skew_sf (run folder build/try/drift_skew_sf, VLO 0.428 V and VHI 0.712 V) bands 6 and 3 from 125 C step to 7 and 4 and hold 0.498 and 0.499 V (0.366 and 0.362 V needed), band 10 at 97.5 MHz needs 0.477 V and stays, and all three landings from -40 C step down and hold 0.612 to 0.641 V (0.728 to 0.763 V needed), so the rows read 0.477 and 0.641 V. At typ and slow (run folders build/try/drift_typ and build/try/drift_slow, commit d738780) the rows read 0.554 and 0.717 V and 0.430 and 0.687 V. At typ the three landings from 125 C need 0.414 to 0.447 V at -40 C, under VLO (0.450 V), and step to hold 0.554 to 0.576 V. At slow the landing at 102.5 MHz from 125 C needs 0.430 V at -40 C, just above VLO (0.428 V), so it stays in its band, which leaves the least margin of any corner.

The window comparator (`spice/vwin.sp`) is judged on its own bench, but it is not yet in the whole-loop deck, so no transistor run steps the bank while the pump runs.

## A band held from one temperature end to the other

- **At fast a band found hot and held as the die cools loses its phase margin and its lock.** The model bench at fast (schematic block runs, commit 6d6bda9, run folder build/try/model_fast4) holds each reference's band from 125 C to -40 C. Band 5, found at 125 C for 102.5 MHz with its landing at 0.574 V, needs 0.306 V at -40 C, where the tank's gain is 19.8 MHz/V against 149 MHz/V at its landing, so the loop has 0.366 MHz and 28.8 degrees. Band 12 for 97.5 MHz needs 0.360 V and gives 0.410 MHz and 31.5 degrees. Band 8, which the search picks at 125 C for 100 MHz because its frequency at VMID is 8 MHz above the target against 12 MHz below for band 9, lands at 0.479 V, on the flat part of the curve, and at -40 C reaches 2.4 GHz nowhere down to 0.129 V. The other way, from -40 to 125 C, the three bands need 0.14 to 0.15 V more and keep 57.3 to 58.9 degrees. The cause is the varactor bias from VDDQ, which does not follow the varactors' threshold, so the tank moves by about one band step over the range and the cold end lands on the flat end of the varactors' curve. The drift rows judged only the shift, and the linear rows only the landing and 50 mV either side of it.
- **The loop run with the held band read lock while it was still pulling in.** The held-band loop run at fast (band 5 from 125 C at 102.5 MHz, whole deck at -40 C, run folder build/try/held_fast1, commit 6d6bda9 without the drift line) preset VCTRL at 0.1705 V from the whole deck's held runs, 0.135 V below the oscillator deck's 0.306 V because the gain there is so low. From the 250 ps phase error the error fell almost linearly, 1.8 ps a cycle, through zero at about 1.53 us, and the last 20 cycles read 20.8 to -13.3 ps, so lock_error_ps read 22.6 ps against 25 while the loop had not settled. The loop bench now prints lock_drift_ps, the error's move over the last 20 cycles from the line through them (34.0 ps here), and the held-band run has a row on it.
- **First attempt at the cause: the varactor gates on VVAR alone.** A trial tree (not landed) put vref beside the bias and took XRV1 and XRV2 from VDDQ to VVAR, leaving VDDQ's reference and the tail as they are. With the old drift bench (schematic, one corner and temperature each, outside CI) drift_shift fell from 0.142 and 0.263 V to 0.0313 V (run at -40 C) and 0.0374 V (run at 125 C) at fast, and read 0.0193 and 0.0245 V at typ, so the held VCTRL stays within 40 mV of its landing and on the steep part of the curve. It still misses the 0.03 V row at fast, because at every reference the hot tank wants 26 to 37 mV more VCTRL than VVAR's fall of 146 mV gives. Pushing read -69.9 MHz/V at typ and -64.7 MHz/V at slow against -20 to +20, since the tail's bias and VDDQ still follow VDD, and the start-up drift rose from 0.009 to 0.307 MHz at typ (row 0.5 MHz). The bands (2.247 to 2.601 GHz at typ, 2.182 to 2.543 GHz at slow), the overlap (66.9 and 62.4%), CK2's duty and the stress bench at slow, 1.26 V and at -40 C (0 devices) held. The model, start-up and jitter benches and the cold slow crossing, where an earlier trial lost vref's operating point, were not run, so the tree was not merged.
- **Second attempt: VVAR's fall raised by its buffer's gain.** On the same trial tree the VVAR buffer's feedback ratio 1 + RA/RB went from 1.18 to 1.29 (XRA1 to XRA4 and the start-up copy XRP1 from 23 to 37 um, XRS from 279 to 243 um to hold the level at 27 C, the divider's capacitors scaled with it). The PTAT share's resistor ratio was left alone, because it also sets VREFQ's temperature coefficient. The vref block deck (schematic) read VVAR's fall from -40 to 125 C at 170.5 mV at typ against 155.6, 161.6 mV at fast and 172.7 mV at slow, the headroom at 1.14 V and -40 C at 0.103 V at slow against the 0.1 V needed, and at most 97.9 uA. The old drift bench then read drift_shift 0.0283 V (run at -40 C) and 0.0244 V (run at 125 C) at fast, and 0.0056 and 0.0106 V at typ, all within 0.03 V. It cost 13.4 mV of VVAR's level at fast, 1.6 to 2.4 nV/rtHz more noise at 1 MHz (20.0 nV/rtHz at typ and 27 C, already over the 17 aimed for), and VVAR reaches 1% about 0.4 us later after EN. The vco, stress, start-up, jitter, model and loop benches were not run on it, nor slow and the skewed corners on the drift bench, so it was not merged either.
- **Third attempt: the second attempt brought onto the present benches.** A trial tree from c866c83 (branch vvar3, commits a433d73 and 1b33497, not landed) took the oscillator, vref and pll netlists of the second attempt, put vref into every deck and bench cell list that holds the oscillator, and wrote the lock states again (typ band 8 at 0.5877 V, slow band 5 at 0.5834 V, fast band 11 at 0.5562 V). The model bench read at fast 1.3051 to 1.7954 MHz and 59.05 to 60.64 degrees over all fifteen places, no place out of reach and drift_shift 0.0241 V, and at typ 1.5488 to 2.0592 MHz, 61.06 degrees and 0.011 V (signoff sim, schematic, one corner each, build/try/v3_model_CORNER on that tree, beside another CI run). The vco bench kept the range, overlap and CK2 duty at typ and slow (2.2477 to 2.60223 GHz and 66.76% at typ, 2.1839 to 2.54464 GHz and 61.84% at slow), with pushing at -69.92 and -65.32 MHz/V and the start-up drift up from 0.009 to 0.32 MHz at typ and from 0.031 to 0.368 MHz at slow (row 0.5). The start-up bench read 2.056 us at typ. At slow and -40 C its deck of the bias and rails from rest found no operating point ("timestep too small" near the bias's nfold), where the same deck without vref, vref alone, and the slow deck at 27 C all converge, so the start-up row at that corner is not measured and the tree was not merged. The model bench at slow and skew_sf ran past its time-out beside the CI run (nine of fifteen places read at least 1.6199 and 1.8885 MHz and 62.75 and 61.47 degrees), the loop bench at fast with the held-band run was stopped after 17 minutes to leave the machine to that CI run, and skew_fs and the stress, jitter, coldstart, ripple and pump benches were not run on it.
- **Fourth attempt: the third attempt rebuilt, with the bands brought back (commits f6f5acb and 9678a71, taken back out).** From 3a504ea, with the tail's low-pass of the random-jitter mend, that tree put the varactor gate resistors XRV1 and XRV2 on VVAR, vref in the top level beside the bias with EN, the VVAR buffer's gain at 1.29 as in the second attempt, and vref in every deck and cell list that holds the oscillator (`signoff/voltquietclock.toml`, `bench/common.py`, the vco, pump, stress, start-up and jitter benches). Its jitter bench counted vref's devices as their own source, `vref`; the present bench leaves a device outside its listed blocks out of its groups, which matters once vref is in its decks. Its start-up bench ran vref with the bias and the rails, preset vref's nodes in the windows and counted VVAR within 1% in the ready time. Three faults came up on that tree, each mended there, and the start-up deck that stopped the third attempt converged:
  - The filter of VVAR fell up to 24 mV short at the handover with the higher gain (reference section below).
  - With the fixed tank capacitance at 1.05 pF the bands sat about one step (24 MHz at typ) higher than on VDDQ, because VVAR is about 0.1 V lower at 27 C, and at fast the 97.5 MHz cold start ended on band 15, was counted again towards VLO and released from 0.506 V, so release_vctrl_min read 0.3934 V against 0.4 (0.5711 V in the CI run of 7059709), with landing_offset at 0.492 band steps (signoff sim of the coldstart bench at fast, model fitted to schematic block runs, before the change). XCF went from 26.35 to 26.8 um (1.05 to 1.08 pF), which moved band 7 at 0.6 V from 2.421 to 2.397 GHz at typ and band 15 from 2.337 to 2.318 GHz at fast (oscillator deck at VCTRL 0.4, 0.6 and 0.8 V). The same bench then read release_vctrl_min 0.5302 V, landing_offset 0.279 band steps and no fitted case failing at fast.
  - The start-up deck of the bias and rails with vref converged at slow and -40 C from rest this time (the third attempt's "timestep too small" did not recur on this tree, which has the start-up bench's nodeset of IVCO and gmin of 1e-11), and read ready 2.744 us against 3.06, VVAR within 1% at 0.658 us (signoff sim, schematic, before the XCF change). The bench took 12 to 30 minutes a run on a loaded machine, so that tree set its time-out to 60 minutes (20 in the present configuration).
  - The first CI run of the tree stopped the loop and ripple benches before their main runs: their device count knew only the MOS devices and took vref's npn13G2 for an unknown subcircuit. That tree's count took the bipolars as transistors (`bench/netlist.py`, with a test in `tests/test_netlist.py`, commit 9678a71); the present count knows only the MOS devices.
  The lock states were gathered again (`make lock-states`): typ band 7 at 0.611 V, slow band 4 at 0.611 V, fast band 10 at 0.579 V. The model bench at fast (signoff sim, model fitted to schematic block runs) reads 1.255 to 1.876 MHz and 58.76 to 60.59 degrees over all fifteen places, held_reach 0 and drift_shift 0.0239 V, where the CI run of 7059709 read 0.393 MHz, 30.47 degrees, one place out of reach and at least 0.35 V. The CI run of 9678a71 on a clean clone then lost the ripple bench's rows: quiet_ps read 16.133 / 12.614 / 11.448 ps at typ / slow / fast against 1 (0.505 / 0.374 / 0.469 in the CI run of 7059709) and sij_ps 17.891 / 17.919 / 12.467 ps (4.177 / 6.499 / 3.568), and the vco bench read pushing -70.32 and -62.98 MHz/V at typ and slow, ranges 2.22775 to 2.57285 and 2.16355 to 2.51412 GHz and overlaps 66.85 and 61.85%. The cause was not vref's nodes, which the held runs never handed on, but the varactor gates, which they did (fifth attempt, below). That CI run had not finished its loop, model, coldstart, jitter, start-up and stress benches when the circuit was taken back out, so lock_held_cold on transistors was not read.
- **Fifth attempt: the fourth attempt's tree with the held runs' handed state mended (commits f2bfb5a and 24b051f, taken back out).** A held deck of the ripple bench at typ, started from the fourth attempt's stored lock state and run for 300 ns with VVAR and the reference's nodes saved (outside the benches), showed the cause of the lost ripple rows. The held runs handed on the varactor gates VGP and VGN, which hang from VVAR through 4 kOhm, and not VVAR. Their .ic at 0.927 V held the operating point's VVAR 24 mV above its own level (0.936 against 0.911 V), and the reference's buffer then took over 300 ns to bring it back while the tank moved 2.9 MHz, still moving at 300 ns. The chained held runs had written that offset into the stored states. Commit f2bfb5a puts the fourth attempt back with the gates left to the operating point, as IVCO and the tail's gate are, and gathers the lock states again (typ band 7 at 0.597 V, slow band 4 at 0.592 V, fast band 10 at 0.572 V). Its CI run on a clean clone (not finished, below) read the ripple bench at quiet_ps 1.269 / 1.518 / 1.235 ps at typ / slow / fast against 1, with drifts of 12.2 / 14.2 / 11.5 ppm over the quiet window, and sij_ps 4.372 / 6.635 / 3.643 ps. The whole deck started 2.4 / 2.0 / 2.1 MHz off its held run (start_offset_mhz), against 0.1 to 0.45 MHz on VDDQ. A held deck from the new typ state showed why: with the gates at VVAR in the operating point the coupling capacitors start with the wrong charge (VGN sits 62 mV above VGP at the instant handed on), so the tank ran 2.6 MHz fast for the gates' first 10 ns and settled to within 0.05 MHz only by 50 ns. The same deck with VVAR and both gates handed on from the end of that run read within 0.3 MHz in its first 10 ns and within 0.03 MHz over the next 100 ns, with VVAR moving 0.6 mV. Commit 24b051f hands VVAR on with the gates (`tests/test_tank_nodes.py`); its lock states were not gathered again and no bench was run with it.
  The rest of that CI run, stopped after 153 minutes, read (signoff sim inside `.ci/run`, schematic with clkout extracted for the loop bench, model fitted to schematic block runs for the model bench):
  - The held-band loop run at fast locked: band 6, found at 125 C for 102.5 MHz and held at -40 C, needs VCTRL 0.5348 V in the oscillator deck, where the gain is 175.8 MHz/V, and the whole deck from 0.5047 V read held_lock_error 5.33 ps against 25 and held_lock_drift 0.92 ps against 5 (35.70 and 35.79 ps in the CI run of 7059709).
  - The loop bench read lock_error 1.62 / 0.55 / 1.75 ps and model_error 2.94 / 8.45 / 1.43% at typ / slow / fast, and power 12.606 mW at typ.
  - The model bench at typ read 1.443 to 1.973 MHz and 61.43 to 63.74 degrees over all fifteen places, drift_shift 0.0147 V and no held place out of reach. The model bench at the other corners and the coldstart, pump, jitter, stress, start-up, duty and ldet benches did not finish.
  - The vco bench read pushing -70.32 and -62.98 MHz/V at typ and slow (open row), drift_mhz 0.107 and 0.238 MHz, and the range and overlap of the fourth attempt.
  Two things keep the mend out of this release: the ripple bench's quiet floor above, whose bench mend (24b051f) has not been run through the benches, and time:
  - Time. vref adds about 48% to the load time of each transient point of the whole deck (a 10 ns held deck at typ: 16.3 s of load time against 11.0 s with VVAR from a source, at about the same count of iterations, 4,395 against 4,370). In the CI run of f2bfb5a the ripple bench took 47 to 49 minutes a corner against 16.5 to 16.8, the vco bench 42 to 44 minutes at typ and slow, the loop bench 104, 112 and 147 minutes at typ, slow and fast against 36.5, 34.9 and 44.6, and the model bench 34 minutes at typ, all with the other benches beside them. That CI run had not finished after 153 minutes on this machine, well over what CI's machines allow, so the mend needs CI time taken out elsewhere first.
  The product keeps the varactor gates on VDDQ, and its rows bandwidth, phase_margin, drift_shift, held_reach, lock_held_cold and lock_held_cold_settled stay open with their figures of the CI run of 7059709. The next attempt starts from 24b051f: gather the lock states, run the ripple bench at its three corners, then the CI run, with the CI time cut first.

## Bandwidth where the loop rests

- **At fast the bandwidth falls under 1 MHz 50 mV below the landing.** The model bench reads the linear figures at each reference's landing and 50 mV either side of it (model fitted to schematic block runs, commit 57718bc, run folders build/try/model_typ and build/try/model_fast). At fast, band 9 lands at 0.533 V for 100 MHz, and at 0.483 V its gain is 74.3 MHz/V against 112.6 MHz/V at the landing, which gives 0.892 MHz and 50.7 degrees. The other eight points at fast read 1.19 to 1.72 MHz and 55.5 to 58.8 degrees, and typ reads 1.61 to 1.94 MHz and 59.7 to 59.8 degrees at all nine. This is the varactors' curvature on the gate bias taken from VDDQ (design review R39). The fix is the varactor bias from VVAR, which flattens the gain over the window, and the bench has not yet been run with it.

## Window comparator

- **The trip points sat up to 180 mV off VHI in the first netlist.** The ladder's taps have about 15 kOhm and almost no capacitance, and the NMOS pair's kick at each decision pulled VHI down by 180 mV for about a nanosecond, while VCTRL, with 1.4 pF on it, moved by under 5 mV. VHIGH tripped between 0.55 and 0.58 V against VHI at 0.75 V, and VLOW did not trip within 18 mV above VLO (vwin bench at typ, schematic, before the first commit of the block). Each tap now gets 1.4 pF inside the block, about what C2 and the varactors put on VCTRL, so both inputs of a pair move alike. The offsets then read under 1.6 mV at every corner.
- **The bench's 20 ps step stopped at a REF edge at skew_fs** (timestep too small, with or without rshunt) and read net charges up to 0.058 fC at fast that were the step's own error. With a 10 ps step every corner runs, and the net charge at typ reads 0.0014 fC against 0.021 fC at 20 ps. The bench takes about 2 minutes a corner.
- **The high comparator misses the offset limit under mismatch.** Ten mismatch samples at typ (nine ran, one stopped at the 20 ps step; commit 417911d) read the high offset at 0.2 mV mean and 8.3 mV sigma, so -24.6 to +25.0 mV at three sigma, against 15 mV. The low comparator reads 3.2 mV sigma (-10.3 to +9.1 mV). The NMOS pair is 2 um^2 against the PMOS pair's 3 um^2, and its latch NMOS are minimum devices in series with the pair, so a wider NMOS pair and longer latch devices were tried. With the pair at 8 by 0.5 um and the latch NMOS at 2 by 0.26 um, nine of the same samples at the 10 ps step read the high offset at -2.0 mV mean and 4.8 mV sigma (-16.5 to +12.6 mV), and the low comparator, now with the sample that had stopped, 4.8 mV sigma (-13.6 to +15.0 mV). The charge swing grew from 15 to 27 fC and the supply current from 13 to 15.6 uA at typ, and the other corners were not run, so the block keeps the smaller pair. Nine samples give sigma only to about 25%.
- **Each decision draws a charge swing of 12 to 18 fC from VCTRL within the cycle.** The net charge is under 0.01 fC, but the swing moves VCTRL by about 10 mV at each REF edge, which is when the pump's pulses come. Its effect on the pump's net charge and on the reference spur has not been run in the loop.

## Band steps with the loop closed

- **A band step in lock throws the core clock by 0.85 to 1.6 ns against the ideal clock** (design review, R40). The step is 0.68 to 0.95% of the tank frequency, and with the loop closed the periods run 11.5 to 15 ps short for 0.6 to 1.4 us while `locked` stays high, 70 to 130 times the supply-jitter limit in the same measure. Re-centring did this each time the die heated or cooled past the window, and a write of BAND_OVR or of the override enable did it at once (R45). The band is now never stepped with the loop closed, and the drift is taken out of the tuning by the varactor bias instead, so that VCTRL stays within the drift rows' 0.03 V of its landing. The re-centring block (`rtl/vqc_recentre.sv`) and its logic cases, the `vlow` and `vhigh` ports, STATUS bit 3, the window comparator (`spice/vwin.sp`) with its bench, block deck, rows and open items (vwin_high_offset_mismatch, vwin_kick, vctrl_window_comparator) are taken out. The window comparator's notes above stay as its record.
- **A band override written while the loop ran reached the bank at once** (R45), and with BAND_OVR at its reset value 0 the enable moved the tank by 145 MHz at typ, beyond any VCTRL. The bank now takes its code from the sequencer's own register, which is set only while HOLD is high. A write of BAND_OVR with the override on, or a change of the override enable, while the search runs or the loop is released raises HOLD at VMID with the PFD off and drops `locked`. An override band is applied after 320 reference cycles and released from S_PRESET as after a search, and a cleared override runs the search again from hold. On the nominal model the loop relocks 6.1 us after a BAND_OVR write by one, 5.8 us after a write of 0 and 13.2 us after the override is cleared (logic bench, run folder build/try/ovr1).
- **The fifth step applied the band it kept on the edge that released the loop.** When the band counted first was the closer one, the bank moved back to it on the REF edge on which HOLD fell. The search now hands over to S_PRESET, which releases 16 cycles after the band is set (0.16 us more lock time), and the logic bench checks on every cycle that the band moves only with HOLD high on both sides of the edge.

## Reference (vref)

The reference is a current-mode bandgap of npn13G2 devices (1:8) with an amplifier that holds both branches at the same voltage. VREFQ is the core's current in a resistor, doubled by a buffer. VVAR is a wide weak-inversion diode plus a flat share of the core's current, multiplied by 1.18 in the VVAR buffer. The figures below are from the vref block deck (schematic) at the commits named.

- **VVAR followed the supply by up to 3.6 mV in the first cut** (commit 69bf5d8, slow and -40 C). Two things moved it. The core's mirror copies sat at different drain voltages, and near saturation their ratio changed with VDD, so the diode stack's current rose by 0.36% while RQ's fell by 0.19%. The cascodes with a gate that follows VDD now hold every mirror drain about 0.15 V under VDD. And the VVAR buffer, with diode loads and a gain near 1, could not hide its output device's drain conductance at 0.11 V of headroom. The buffer now drives a deep weak-inversion output device (0.16 uA per square) through a gain of about 10, with its loads at the same density so that it rests without offset. VVAR now moves 0.04 to 1.1 mV over 1.14 to 1.26 V at every corner and temperature.
- **The core found its zero state and a low state in DC.** With the amplifier's inputs balanced the state with both bipolars off (A = B = I R1) satisfies the loop, and the DC solver found it at fast and -40 C at 1.2 V with A at 0.53 V. MA2 is now 10% wider than MA1, a PTAT offset of about 6 mV that always pushes that state towards more current. A minimum-length enable pull-up (MD1) leaked enough at 125 C on fast PMOS into PG to move VREFQ by 2 mV over the supply range; the pull-ups are now 1 um long.
- **A wider core mirror (W/L 8 at 0.5 uA per square) latched with PG at 0.24 V** and B near VDD, both amplifier inputs out of their range. The mirror stays at W/L 4.
- **The core's noise reached VVAR at 0.5 to 1 uV/rtHz at 100 kHz**, mostly the amplifier and mirrors multiplied by R_S over R2. A 2 MOhm and 22 pF filter now sits ahead of the buffer. Charged from the diode stack (150 kOhm) it would take 15 us, so until a timer runs out the buffer follows the stack directly and a copy of its feedback divider at a quarter of the resistance charges the filter capacitor. The copy's 12 uA replaces one of the buffer's sinks, because its extra load moved the buffer's offset by 20 mV and left the filter 25 mV off at the handover. After the handover VVAR is within 0.1 to 1.9 mV of its final value, which it reaches with the filter's 44 us time constant.
- **VVAR's noise is over its target.** At typ it reads 18 nV/rtHz at 1 MHz and 9.5 nV/rtHz at 3 MHz, and 24 to 31 nV/rtHz at 300 kHz at 27 and 125 C, against about 17 nV/rtHz (block deck, commit 6895368). The buffer's loads and input pair give about two thirds of it. Loads in strong inversion would cut that but need more input headroom than 1.14 V leaves at slow and -40 C, and more tail current exceeds the 100 uA. Below 100 kHz the filtered core gives 0.3 uV/rtHz at 10 kHz, where the loop suppresses it.
- **With the buffer's gain at 1.29 (fourth attempt at the held band's drift, not landed) the filter fell up to 20 mV short at the handover.** The start-up copy of the divider (one unit each of RA and RB) charges the filter capacitor through RA in parallel with RB, which the higher gain raised from 9.9 to 14.6 kOhm, and once the copy was shortened (below) its tap sat 3 mV under the buffer's feedback, because a sixth-length copy does not scale the resistors' end resistance. VVAR left the handover 14 to 24 mV low at slow, 7 to 13 mV at typ and 3 to 7 mV at fast, to settle over the filter's 44 us (vref block deck, schematic, tree of 3a504ea with the gain raised). On that trial the copy was made two thirds of a unit of each (RP1 0.47 um shorter for the end resistance), drawing 18 uA, with MBU raised to the same 18 uA so that the buffer's offset does not jump at the handover, and MBO widened from 120 to 152 um to keep its density at the loads', which held the offset at 1.5 mV instead of 4 mV. VVAR then left the handover within -0.9 to +6.5 mV of its final value at typ, slow and fast at -40, 27 and 125 C, and was within 1% of it 0.49 to 0.67 us after EN. The block then drew 83 to 106 uA against the 100 uA budget, 103 to 106 uA at fast (6 to 8 uA more than with the one-unit copy).
- **VREFQ rose at 0.4 V/us**, slewing its Miller capacitor from a 2 uA tail, and the quiet rail, which follows it through the vreg's kick, settled within 1% only 3.1 us (typ) and 3.7 us (slow) after EN in the vreg block deck. The VREFQ buffer's tail is now 12 uA until the timer runs out, which brings the quiet rail to 1% at 2.1 us at typ and about 3 us at slow in that deck. A kick device 20 times wider in vreg was tried and held VDDQ at 0.93 V, because in regulation its source is the gate node and it fights the loop, so it keeps its size.
- **VDDQ at 1.025 V left the quiet rail's source without headroom at slow** (1.14 V and 125 C), and the rail's rejection at 20 MHz fell to 10.7 dB. VREFQ was lowered by 20 mV, which puts VDDQ near 1.01 V at every corner.

## Reference wired into the oscillator

With the varactor gates on VVAR, VDDQ on VREFQ and the tail's reference taken from a divider of VDDQ, a trial tree ran the vco, drift and stress benches (schematic, `signoff sim` at one corner each, outside CI). It met the bands, the overlap (61 to 71%), CK2's duty and a gain spread of 1.29 to 1.80 times, the drift rows with the band held (at most 0.021 V at typ and 0.010 V at fast, both ways) and the stress bench at slow, 1.26 V and -40 C (0 devices). It is not yet in the loop, for these reasons:

- **Pushing read -27.8 MHz/V at slow and -43.1 MHz/V at skew_fs** (read after 200 ns, when the tank had settled from its start). At slow VDDQ moves 56 mV/V with VDD, and a tail reference on a divider of VDDQ turns that into about 0.28 mA/V of tail current. The reference wants a node that follows the supply less than VDDQ does, or the quiet rail a better rejection at DC.
- **vref's operating point was not found at slow, 1.14 V and -40 C** in some oscillator decks (bank code 15, and band 4 at 102.5 MHz in the drift bench), even with gmin at 1e-10. Gmin stepping, source stepping and the transient fallback all failed.
- **The start-up bench's tank did not start from rest**, because its tail now waits for VDDQ, which its 130 ns rest run does not bring up.
- **The jitter bench refused its oscillator check** (the ISF's DC term missed the DC step by 48.8 kHz at typ), so vref's noise share was not printed.
- **The vco bench took 22 to 23 minutes a corner instead of about 9**, because each band dwells at nine points (225 ns a band against 85 ns).

Until these are mended the loop keeps its present bias, and the drift and pushing rows stay open.
