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
       starts 250 ps off, settles 2.0 us and then runs 1.0 us after a 500 ps
       step. The lock voltage comes from the whole deck with the PFD off and
       VCTRL held through 5 kOhm, so the quiet rail and VCTRL's ripple are
       as in lock.
     - The loop bench prints ``first_gap_ps`` and fails unless it is 250 ps
       within 50 ps. The model test at 0.6, 1.0 and 1.6 times the gain comes
       with the model.
   * - R2
     - The supply-jitter budget took a delay sensitivity of 1.0, where the
       kit's inverters give 1.3 to 1.9, and a chain of 250 ps where it is
       nearer 400 ps. That is 11 to 19 ps at slow against 12 ps.
     - blocks supply_jitter
     - Every stage from the tank buffers to the last-but-one output stage runs
       on the quiet rail VDDQ (block vreg), which passes at most 0.2 of the
       ripple at 20 MHz.
     - The vreg block deck prints the rejection at 20 MHz at every corner.
       The ripple bench comes with the jitter work.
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
     - ``bench/pll_bench.py`` sets one step per deck and presets the loop from
       runs at the loop's step. ``ripple.quiet_ps`` comes with the ripple
       bench.
   * - R5
     - A lock test of a count within one of 192 asserted ``locked`` on a dead
       pump and kept it high on a slipping loop.
     - lock_time would not measure lock
     - Phase-based lock detection (LDET from the PFD), 64 clean cycles and a
       count within one of 384. ``lock_lost`` is armed only after lock.
     - The PFD block deck prints LDET for both signs of phase error. The
       logic cases (dead pump, target out of reach) come with the logic.
   * - R6
     - The model-agreement figure compared the time of the raw VCTRL peak,
       which moves by a third on 0.4 mV of per-cycle ripple.
     - spurious miss of model_agreement
     - VCTRL sampled once a cycle just before each REF edge, and the time of
       the first zero crossing of the phase error.
     - The loop bench writes VCTRL sampled before each REF edge after the
       step. The measure and its test come with the model.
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
     - The pump block deck at 0.40, 0.60 and 0.80 V at every corner, and the
       PFD block deck's reset pulse at every corner. The pump bench comes
       later.
   * - R9
     - Search failure judged at VMID flags a reachable target or misses an
       unreachable one, depending on the gain.
     - breaks the failure case near its edge
     - The end band is counted again at VHI or VLO before ``search_fail``.
     - Comes with the logic.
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
     - The port split is in ``pll.sp``. The logic's ``pfd_en`` comes with the
       logic.
   * - S3
     - The target lies 23 MHz below band 1 and 5 MHz above band 2. An
       MSB-first search ends on the pair 0 and 1 and never counts band 2.
     - lock voltage outside the lock range
     - The fifth step compares the two adjacent bands that bracket the target
       (last kept and last rejected code), with a logic case whose target is
       just above an even band.
     - Comes with the logic.
