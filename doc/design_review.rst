Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
specification and the plan. Each finding below came with a concrete failing
case and was fixed in the plan. A second review of the plan added S1 to S3.
The last column names the test or run that covers the finding, or the part
it comes with where that part is not built yet (those parts stand on
``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - From a 1 ns phase error the loop needs about 1.5 us, because the zero at
       0.29 MHz leaves a slow real pole. The largest gap over the last 20
       cycles was 27 ps at nominal gain and up to 88 ps at 0.6 of it.
     - blocks lock_typical and lock_corners
     - The loop bench presets VCTRL and the C1 node at the lock voltage from
       its own oscillator runs at the loop's time step, presets the dividers,
       starts 250 ps off and runs 2.0 us (the second step was dropped by
       R13). The lock voltage comes from the whole deck with the PFD off and
       VCTRL held through 5 kOhm, so the quiet rail and VCTRL's ripple are
       as in lock.
     - The loop bench prints ``first_gap_ps`` and fails unless it is 250 ps
       within 50 ps. ``tests/test_model.py`` replays the sequence at 0.6, 1.0
       and 1.6 times the gain, under 10 ps at the end of 2.0 us.
   * - R2
     - The supply-jitter budget took a delay sensitivity of 1.0, where the
       kit's inverters give 1.3 to 1.9, and a chain of 250 ps where it is
       nearer 400 ps. That is 11 to 19 ps at slow against 12 ps.
     - blocks supply_jitter
     - Every stage from the tank buffers to the last-but-one output stage runs
       on the quiet rail VDDQ (block vreg), which passes at most 0.2 of the
       ripple at 20 MHz.
     - The vreg block deck prints the rejection at 20 MHz at every corner,
       and the ripple bench judges supply_jitter at typ, slow and fast.
   * - R3
     - With an NMOS tail the varactors see the whole supply ripple, so
       pushing equals the tuning gain (8 to 11 ps of supply jitter alone).
     - blocks supply_jitter
     - PMOS tail at the top, so the tank's common mode is one NMOS Vgs above
       VSS, the rail of VCTRL.
     - The vco bench prints ``pushing_mhz_v`` (VDD +-10 mV at fixed VCTRL) at
       every corner. Through the quiet rail it reads about -200 MHz/V at DC,
       because the varactor gates are biased from VDDQ; this is open and
       noted in the failure notes.
   * - R4
     - A ripple run that changed its time step from 50 to 200 points a cycle
       moved the tank by 2.95 MHz and read 31 ps with no ripple.
     - blocks supply_jitter as measured
     - One maximum time step for a whole run, and the oscillator runs that
       preset a deck use that deck's step.
     - Every bench run keeps one step, and the ripple bench takes its presets
       from held runs at its own 200 steps a cycle. ``ripple.quiet_ps`` over
       the 100 ns before the ripple is row supply_jitter_floor.
   * - R5
     - A lock test of a count within one of 192 asserted ``locked`` on a dead
       pump and kept it high on a slipping loop.
     - lock_time would not measure lock
     - Phase-based lock detection (LDET from the PFD), 64 clean cycles and a
       count within one of 384. ``lock_lost`` is armed only after lock.
     - The logic bench's cases dead_pump (released at 10.8 us, never
       ``locked`` over 40 us), beyond_top_band and beyond_bottom_band
       (``search_fail``, never ``locked``) and the three loss-of-lock cases.
   * - R6
     - The model-agreement figure compared the time of the raw VCTRL peak,
       which moves by a third on 0.4 mV of per-cycle ripple.
     - spurious miss of model_agreement
     - VCTRL sampled once a cycle just before each REF edge, and the time of
       the first zero crossing of the phase error.
     - ``model/agreement.py`` and its tests: a model waveform with 0.5 mV of
       per-cycle noise and with C2 moved by 0.2 pF stays under 5%, a doubled
       gain fails, in both orders.
   * - R7
     - The varactors add 0.35 to 0.9 pF on VCTRL beside C2, and the phase
       margin fell to about 50 degrees at high gain.
     - degrades phase_margin
     - The vco bench measures the capacitance on VCTRL at the lock point. C2
       is drawn as the 1.4 pF target less it.
     - The vco bench prints ``cvctrl_pf`` at every corner.
   * - R8
     - A cascoded pump at slow cannot match within 2% over 0.35 to 0.85 V.
     - blocks lock_corners at slow
     - Control window 0.40 to 0.80 V for pump, buffer and oscillator, and a
       reset delay that varies less than 1.5 times over corners.
     - The pump bench at 0.40, 0.60 and 0.80 V at every corner. Up and down
       match within 1.4% over the window, and the reset pulse spans 310 to
       457 ps (1.47 times).
   * - R9
     - Search failure judged at VMID flags a reachable target or misses an
       unreachable one, depending on the gain.
     - breaks the failure case near its edge
     - The end band is counted again at VHI or VLO before ``search_fail``,
       over 256 reference cycles, because 128 cycles resolve only 0.8 of a
       count at 5 MHz.
     - Twelve logic-bench cases with the end band's reach 5 MHz short of and
       beyond the target at both ends, at 0.6, 1.0 and 1.6 times the gain.
   * - R10
     - A buffer on REF alone put 53 to 109 ps between the ports in lock.
     - blocks the lock rows as measured at the ports
     - Matched buffers on REF and FB, and the lock figure taken at the
       flip-flop clock pins.
     - The loop bench prints ``lock_error_ps`` at the pins and
       ``port_error_ps`` at the ports.
   * - R11
     - The plan's CPU time exceeded 30 minutes on 8 cores, and the PFD needed
       about 80 devices.
     - degrades CI time
     - Whole-loop deck held to 260 devices, ``minutes`` set on the long
       benches, CI budgeted at 35 to 40 minutes.
     - The loop bench prints ``devices``, and CI prints each bench's wall
       time.
   * - S1
     - In lock, a 2 ns late REF makes FB lead. DN rises, REF then raises UP
       and the reset clears both before a sampler clocked by a delayed REF
       looks, so LDET reads clean on a slipping loop.
     - lock detection blind to one sign
     - A second sampler takes DN at a delayed FB. LDET is the OR of both
       samples, and the logic's input synchroniser brings it into the REF
       domain.
     - The PFD block deck prints LDET with REF 2 ns ahead and with FB 2 ns
       ahead, at every corner.
   * - S2
     - A single ``en`` serves bias and PFD, but the search needs the bias on
       and the PFD held off. Wired by name, the pump pulls VCTRL by about
       0.4 V during the search.
     - wrong band chosen
     - ``pll.sp`` has separate EN (bias) and PFDEN (PFD) ports. The logic
       gets an output ``pfd_en``, low until HOLD is released.
     - The port split is in ``pll.sp``, and ``rtl/vqc_ctrl.sv`` drives
       ``pfd_en``. The logic bench checks every cycle that ``pfd_en`` and
       ``hold`` are never high together.
   * - S3
     - The target lies 23 MHz below band 1 and 5 MHz above band 2. An
       MSB-first search ends on the pair 0 and 1 and never counts band 2.
     - lock voltage outside the lock range
     - The fifth step compares the two adjacent bands that bracket the target
       (last kept and last rejected code), with a logic case whose target is
       just above an even band.
     - The logic-bench cases fifth_step_above_even_band and
       fifth_step_above_odd_band, guarded by the planted fault
       ``fifth_step_wrong_neighbour``.

Review of the first loop
------------------------

The first transistor loop was reviewed from its netlists, failure notes and
CI run, and the changes that followed went through one more review against
the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The tank drifted 4.1 MHz between 150 to 200 ns and 400 to 450 ns
       after start-up (typ, band 7), because the tank swing rectified at the
       AC-coupled varactor gates and their 52 kOhm, 0.94 pF bias tap took
       hundreds of ns to recover. Every lock voltage from a short run was 30
       to 60 mV off, and the loop read 26.4 ps at typ and 49.9 ps at fast.
     - blocks lock_typical and lock_corners
     - Gate resistors of 4.0 kOhm straight to VDDQ, so Rg(Cc + Cvar) is
       about 9 ns against a rail that the rectified charge does not move.
       The loop and ripple runs preset the tank, the coil current and the
       gate nodes from a held run of the whole deck at their own step.
     - The vco bench's ``drift_mhz`` (row vco_drift) at every corner, 0.000
       to 0.006 MHz. The loop bench prints ``start_offset_mhz``.
   * - R13
     - The whole deck took 34 to 36 minutes a corner for 3.0 us, and timed
       out at 45 minutes on another machine of this kind.
     - blocks the lock rows as measured, and CI time
     - Two runs, as the specification allows where one takes over 30
       minutes a corner: 0.3 us of the whole deck started in lock gives the
       lock window, count and power, and 1.6 us from a 250 ps error with the
       oscillator and dividers behavioural, tuned by the model's fit, is the
       phase-step response that the model replays.
     - CI prints each bench's wall time, and the loop bench prints
       ``devices`` and ``wall_s``.
   * - R14
     - The ripple run started its oscillator from rest and settled only
       0.3 us, which left 1.2 to 2.4 ps over the quiet window against 1 ps.
     - blocks supply_jitter_floor, CI time
     - The ripple run is preset in lock as the loop run is, from its own
       held runs at 200 steps a cycle, and settles 0.1 us.
     - Row supply_jitter_floor at typ, slow and fast.
   * - R15
     - A Rg(Cc + Cvar) of about 55 ns lagged VCTRL steps by 6 to 7 degrees
       at the 1.2 MHz crossover, which neither the gain table nor the
       behavioural oscillator shows.
     - degrades phase_margin, and hides from the model
     - The same gate network. About 0.85 of a step arrives at once through
       Cc and the rest within about 9 ns, 0.6 degrees at 1.2 MHz. The model's
       linear gain carries the measured lag and the sampling delay.
     - The vco bench's ``gain_lag_pct`` at every corner (-0.25 to 0.47%).
   * - R16
     - Pushing reads -170 to -200 MHz/V at DC, because the gate bias follows
       VDDQ and VDDQ follows VDD at DC.
     - degrades supply rejection below the ripple row's frequency
     - No change within the specification. With the gates on VDDQ the ripple
       at 20 MHz now reaches them about -3.5 dB down instead of -34 dB.
     - The vco bench prints ``pushing_mhz_v`` at every corner; the ripple
       bench judges 20 MHz, and ``make ripple-2mhz`` is a recorded run at
       typ outside CI: 47.6 ps peak to peak for 20 mV at 2 MHz (schematic),
       with no row to hold it.
   * - R17
     - Behind the real PFD the pump gave +0.9 to +3.2 fC a cycle with REF
       and FB in phase (the block deck's identical switch edges had shown
       -0.5 to -0.7 fC), a static offset of 32 to 48 ps at typ.
     - blocks lock_typical and lock_corners
     - Each pump switch gate has its own inverter fed from the opposite
       phase, skewed so each pair makes before it breaks and trimmed for zero
       charge: -0.21 to +0.24 fC over five corners and the control window.
     - The pump bench's ``net_charge_fc`` at every corner, and the lock rows.
   * - R18
     - With the gate bias on VDDQ, the quiet rail's noise reaches the
       varactors at the full tuning gain, as the filter resistor's does.
     - would understate random_jitter
     - The jitter bench's ``.noise`` takes in vreg, bias and the gate network
       beside the tank and pump.
     - The jitter bench prints each source's share. At typ the quiet rail
       gives 0.09 ps, the bias 0.59 ps and the gate network 0.07 ps of the
       1.28 ps estimate.

Review of the built loop
------------------------

The loop with every row of the specification met at its five corners was
reviewed from its netlists, run folders, crossings record and failure notes.
The findings below were fixed in the blocks, and each case is now a row of
``signoff/voltquietclock.toml`` that CI judges, at slow and -40 C where the
crossing needs it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - Off bank switches had source and drain pulled to VDD, with the tank
       swing riding on top: drains peaked at 1.62 V at typ and 1.71 V at
       fast against the kit's 1.6 V safe-operating limit.
     - device reliability, no row saw it
     - The bit inverters of the off switches run from VBANK, a divider near
       the middle of the supply with 1 pF of decoupling, so the off drains
       swing between about 0.13 and 1.08 V at typ. Band ends, overlap,
       drift and pushing kept. The same bench found the PFD's reset stack
       node left 0.38 V below ground after a reset at skew_sf, which a weak
       long NMOS to ground now returns.
     - The stress bench (``stress.exceedances``, row ``device_stress`` at
       every corner at 1.26 V) with the kit's ``SWSOA`` check on and a
       device stressed on purpose to prove it reports.
   * - R20
     - The filter's hold switches took HOLD and HOLDB, and nothing in the IP
       made HOLDB.
     - the IP could not be assembled as documented
     - One inverter on VDD inside ``lpf`` makes the PMOS switches' gate
       from HOLD; ``pll`` has one HOLD port, as the logic has one ``hold``.
     - The coldstart bench's preset run drives HOLD from a kit buffer and holds
       VCTRL at VLO, VMID and VHI through vsel (row ``hold_error``).
   * - R21
     - The logic's cases ran on planned loop parameters, so the built bank,
       pump and detector never met the band-end, search-failure and
       loss-of-lock cases.
     - overstated what the logic bench shows
     - The coldstart bench runs the cases that depend on the loop in one cocotb
       session against the fit at its corner. They found the end-band
       recount starting before C1 had followed VHI (0.93 us time constant),
       so the recount now waits 320 reference cycles.
     - Row ``fit_case_failures`` at every corner; the logic bench keeps
       ``logic_bench`` and ``logic_cases``.
   * - R22
     - The logic counted 0.64 us after EN, but the quiet rail took 10.3 us
       at typ and 13.2 us at slow and -40 C to come within 1%: its reference
       filter starts far from its final value and the replica's source gate
       slews slowly.
     - the search's first steps counted a tank on a moving rail
     - A timer in ``vreg`` shorts the reference filter's resistor for the
       first 2.8 to 3.6 us; the logic waits 314 reference cycles (3.06 us at
       102.5 MHz), the slowest ready time (2.55 us at slow) with 20% margin.
     - The start-up bench at every corner and at slow and -40 C (rows
       ``startup_ready`` and ``startup_ready_cold``).
   * - R23
     - The ripple measure took out a least-squares line, whose slope
       depends on the ripple's phase: 7 to 10% high over 8 periods.
     - mismeasured supply_jitter
     - ``ripple.sij_ps`` is taken against the ideal clock of the
       reference's period over 6 with only its mean removed. The quiet
       floor keeps the line, because the loop is still pulling in there.
     - Unit tests at six ripple phases and five window lengths, each within
       2% of the known figure.
   * - R24
     - The TSPC's output was high 63% of its period at typ and 68 to 70%
       at ss and 1.14 V, so the master latch failed to write under mismatch
       at slow, and at slow and -40 C the TSPC divided by 3 and 4 in bands
       10 to 15.
     - the divider chain failed inside the specified range
     - A clocked inverter retimes the TSPC's state on the tank clock's
       falling edge, so both edges of CK2 follow one clock edge. The tank
       buffer NMOS went from 3 to 4.5 um to hold CKV's low level at slow
       and -40 C. The symmetric divider's latches and the output buffer's
       first stage were widened for its write margin and spread under
       mismatch at slow and -40 C.
     - Rows ``ck2_duty_low`` and ``ck2_duty_high`` at every corner and at
       slow and -40 C (the vco bench fails on a wrong division),
       ``duty_mismatch_corners`` and ``duty_mismatch_cold``, and
       ``supply_jitter_floor`` at slow.
   * - R25
     - The lock-detect strobe did not track the reset pulse: at ss_bcs and
       at slow and -40 C LDET read a fault with REF and FB in step, and at
       fast and hot the threshold widened to 65 to 75 ps.
     - the cold start never ended inside the specified range
     - Each strobe is a copy of the in-step reset path driven by its own
       clock, so it ends a fixed margin after the reset pulse.
     - Rows ``lock_detect_both_signs`` (every corner and slow and -40 C),
       ``ldet_threshold`` (at most 50 ps) and ``ldet_threshold_least``;
       the crossings record for ss_bcs; the coldstart bench's sweep from 0 to
       80 ps.
   * - R26
     - The search released the loop with the dividers at any phase, so
       VCTRL swung to 0.95 V in the model's cold start.
     - took VCTRL outside its window and the model outside its fit
     - The divide-by-3 of ``div6`` is held while HOLD is high and restarts
       on the third CNT rising edge after the first CNT falling edge that
       follows HOLD's fall, so FB's first edge lands within about half a
       CNT period of the next REF edge.
     - Rows ``release_vctrl_max`` and ``release_vctrl_min`` (0.40 to
       0.80 V); the coldstart bench's release run at five phases of CNT.

Review of the loop as built
---------------------------

The range work was read again against what the figures claim: the cold
start from 0 V, the override path, temperature with the loop locked, the
pump's gain as the loop sees it, and the ripple run's settling. Each finding
is now a run or a row that CI judges.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R34
     - ``hold`` rose only with the first search step, so the first count saw
       VCTRL still charging C1 from 0 V (0.49 V against VMID 0.60 V at typ,
       0.43 V at slow) and the search could keep a band one step too high.
       The model's cold start began at 0.40 V and hid it.
     - lock landed near the window's edge
     - ``hold`` and ``vset`` at VMID rise with ``en``, so C1 charges during
       the 314-cycle start-up wait. The model's cold start begins with VCTRL
       and C1 at 0 V and follows the fitted hold time constant.
     - Row ``landing_offset`` at every corner (coldstart bench, cold starts at
       97.5, 100 and 102.5 MHz, at most half a band step from VMID).
   * - R35
     - With band override the loop was released 16 cycles after the wait
       with VCTRL at 0.2 to 0.29 V from a cold start.
     - broke the release rule on a register path
     - Covered by the R34 fix.
     - Rows ``override_release_vctrl_min`` and ``override_release_vctrl_max``
       and the case ``band_override_cold_start`` against the fit at every
       corner and in the logic bench.
   * - R36
     - The band is fixed once released and the tank moves about one band
       step from -40 to 125 C. A lock at 125 C half a step below VMID needed
       0.305 V at -40 C at fast, 0.346 V at skew_fs and 0.362 V at skew_sf.
       The cold tuning curve flattens below 0.41 V, so a wider window is no
       mend.
     - a locked clock could be lost as the die cools
     - The logic re-centres the band in lock (``rtl/vqc_recentre.sv``): a
       clocked window comparator (``spice/vwin.sp``) compares VCTRL with VLO
       and VHI on REF, and after 64 cycles outside the window the band steps
       one code towards VMID with loss-of-lock detection blanked for 1024
       cycles. The comparator is not yet in the whole-loop deck.
     - Rows ``drift_vctrl_min`` and ``drift_vctrl_max`` on the drift bench at
       every corner and both temperature ends, the vwin bench's rows, and the
       cases ``recentre_cooling`` and ``recentre_heating`` against the fit at
       every corner.
   * - R37
     - The model took the pump's gain as its DC current, while the PFD and
       pump deliver 17 to 27% less net charge per unit of phase near lock.
       The model ran faster than the loop at every corner and the linear
       figures overstated the bandwidth.
     - wrong bandwidth, phase margin and model agreement
     - The model and pump benches measure net charge against REF-to-FB
       offset out to 300 ps of each sign at 0.40, 0.60 and 0.80 V. The
       linear figures take the slope near lock and the edge-by-edge model the
       whole curve. The loss comes from the switches' common nodes and the
       pump's output filter returning charge to DUMP, and is not yet cut.
     - Rows ``bandwidth`` and ``phase_margin`` from the slope, and
       ``model_agreement``, at every corner where they run;
       ``tests/test_pump_curve.py``.
   * - R38
     - The ripple run settled 0.2 us and read its quiet window about a line,
       so the floor hid a pull-in of 35 to 54 ppm that the ripple window then
       counted.
     - wrong supply_jitter and floor
     - The ripple run reads the quiet window against the ideal clock, as
       supply_jitter, after 0.6 us of settling at the loop's step. Its held
       runs take the quiet rail from each run's own operating point, since
       handing on its source gate at the tank's instant left the rail
       recovering for over 1 us at slow, and the REF source keeps its edges
       to 1 fs past 1 us.
     - Row ``supply_jitter_floor`` against the ideal clock at typ, slow and
       fast; ``tests/test_tank_nodes.py`` and ``tests/test_pwl.py``.

Review of the measured loop
---------------------------

The loop as measured after the cold start from 0 V, the drift rows with
band-step re-centring, the window comparator and the settled ripple run was
read once more, with the fitted parameters put through the model's own linear
loop. The first answer, a slow centring path, was reviewed again and kept
only as a fallback, and the reference that replaced it was reviewed a third
time. The fixes below took the supply and the temperature out of the tuning
at their source.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R39
     - At fast the gain at VLO was 60 to 70 MHz/V against 150 to 170 at VMID,
       so a loop resting there had 0.77 to 0.86 MHz and 47.5 to 49.9 degrees,
       while the rows judged only the landing.
     - bandwidth and phase_margin where the loop can rest
     - The varactor gates sit on VVAR from ``spice/vref.sp``, which flattens
       the gain, and VCTRL rests near its landing.
     - The model bench prints both figures at the landing and 50 mV either
       side for each reference, and the rows ``bandwidth`` and
       ``phase_margin`` take all nine at every corner;
       ``tests/test_linear_figures.py``.
   * - R40
     - A band step with the loop closed threw the core clock by 0.85 to
       1.6 ns against the ideal clock, with ``locked`` high.
     - core clock far past the supply-jitter limit
     - The band is never stepped with the loop closed. Re-centring and the
       window comparator are removed.
     - Row ``ramp_error`` (coldstart bench, every corner): the tank moved by
       the landing's gain times 0.03 V from -40 to 125 C and back, 100 us
       each way, in lock; logic case ``temperature_ramp``;
       ``tests/test_temperature_ramp.py``.
   * - R41
     - Re-centring never acted on the band-override path, and a cooling die
       lost lock there at fast.
     - documented register path loses lock
     - As R39 and R40: the tuning follows neither supply nor temperature.
     - Fitted case ``override_cooling_ramp`` at 102.5 MHz at every corner
       (row ``fit_case_failures``). The held 60 mV droop was not run as a
       case.
   * - R42
     - A second varactor set on a slow integrator could not cover the
       landing offset, the drift and the supply's effect on today's bias.
     - the first answer would break the temperature row
     - Not built. It stays the fallback if the drift rows do not hold.
     - Row ``drift_shift`` at every corner.
   * - R43
     - Without the comparator nothing sees VCTRL at the end of its range.
     - lock and linear rows at the range's end
     - VCTRL stays within 0.03 V of its landing over temperature.
     - Row ``drift_shift`` at every corner and both temperature ends.
   * - R44
     - A bias raised in the cold raises the varactors' gate swing where
       ss_bcs at 1.26 V already read 1.61 V.
     - device stress
     - VVAR is about 0.93 V at tt and 27 C, and the stress bench is run at
       the cold high-supply corner.
     - Row ``device_stress_cold`` (slow, 1.26 V, -40 C).
   * - R45
     - A write of BAND_OVR or of the override enable reached the bank at
       once, with the loop closed.
     - band stepped with the loop closed
     - A write while the loop runs goes through HOLD, presets VCTRL and C1,
       applies the band, restarts the divider and releases as after a
       search. The bank takes its code only from the sequencer.
     - Logic cases ``override_write_by_one``, ``override_write_zero``,
       ``override_enable_on`` and ``override_enable_off``, also against the
       fit at every corner; the testbench checks on every cycle that the band
       moves only with ``hold`` high.
   * - R46
     - A slow loop proven edge by edge would cost about 19 CPU-minutes a
       corner.
     - CI time
     - No slow loop. The ramp runs in the model alone with the logic's
       loss-of-lock rules applied to its LDET and count.
     - The coldstart bench prints ``ramp_cpu_s`` (about 60 s a corner at
       typ); ``.ci/run`` prints the CPU-minutes.
   * - R47
     - A VVAR made as the old bias plus a threshold rose above VDD at
       skew_sf and past the stress limit at ss, 1.26 V and -40 C.
     - drift in the cold and device stress
     - VVAR is about 0.93 V at tt and 27 C. The bands, moved up, are brought
       back by the fixed tank capacitance.
     - The vref block deck (``bench/blocks/vref.sp``) at skew_sf and at
       slow, 1.14 V and -40 C; rows ``device_stress_cold``, ``band_overlap``
       and ``gain_spread``.
   * - R48
     - A VVAR with a threshold's slope over-corrects the varactors and
       leaves the rest of the tank's drift.
     - drift goal
     - VVAR's slope is set from the tank's measured drift with the band held,
       by one resistor ratio in ``spice/vref.sp``.
     - Row ``drift_shift`` with vref on transistors at every corner.
   * - R49
     - A narrow weak-inversion diode adds about 0.6 ps of random jitter at
       the full tuning gain.
     - random_jitter and the start-up wait
     - A wide diode at the same density, buffered into VVAR's decoupling.
     - The jitter bench lists vref's devices and prints their share; the
       start-up bench runs vref on transistors, row ``startup_ready_cold``.
   * - R50
     - 5 mV of VVAR over the supply range is 6 to 8 MHz/V of pushing.
     - pushing and the 2 MHz ripple case
     - VVAR within 1.5 mV over the supply range and the tail under
       15 MHz/V.
     - Row ``pushing`` on the vco bench at every corner; the vref block
       deck's supply sweep.
   * - R51
     - At fast a band found at 125 C for 102.5 MHz and held at -40 C needs
       0.31 V, where the gain is 20 MHz/V: 28.8 degrees, and the loop does
       not settle.
     - core clock lost as the die cools
     - The varactor bias from VVAR (open).
     - The model bench's held places under ``bandwidth`` and
       ``phase_margin``; rows ``held_reach`` and ``lock_held_cold_settled``.
   * - R52
     - The bias's white noise reaches the tail through the unfiltered 1:40
       mirror, and the jitter bench counted only flicker at the offset.
     - random_jitter
     - A 10 kOhm, 22 pF low-pass on the tail's gate, the capacitors behind
       330 Ohm.
     - Row ``random_jitter``; ``tests/test_jitter_tank.py``.
