Design review
=============

The plan of the channel was reviewed before design work started, by readers who saw only the
specification and the plan and worked concrete cases through it. A second reading of the plan
against the specification added the cases S1 to S5. Each row below gives the failing case, its
severity, what was changed, and the bench or run of this project that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 40 fC pulse gave about 196 mV while the draft rows asked for 7.0 mV/fC.
     - serious
     - Nominal gain of 5.0 mV/fC (N = 16, C_0 = 6.4 pF, G1 = 2.0, G2 = 3.2). The rows were set before
       locking.
     - ``channel`` bench, rows ``function_typ`` and ``function``
   * - R2
     - M1 in weak inversion puts IN near 0.3 V at ff, 85 C, so CSA_OUT clips before 70 fC.
     - serious
     - M1 in moderate inversion at about 1 mA, IN checked at both extreme corners before sizing.
     - operating point in the design notes, ``linearity`` bench at the fast corner
   * - R3
     - The supply path to IN and a VSS-referenced pMOS splitter gate refer 1.5 to 21 fC to the input.
     - serious
     - At most 30 fF from VDD to IN, pMOS gates from diodes at VDD, a supply sweep through 0.1 to 5 MHz.
     - ``supply`` bench, row ``psr``
   * - R4
     - The pole-zero match depends on millivolts of level error while M_F and M_PZ are in weak inversion.
     - serious
     - M_F and M_PZ at about 0.1 V of overdrive, shared well, references from copies of M1 at its drain
       voltage, tau_F = 12 us.
     - ``pulse`` bench, rows ``undershoot`` and ``undershoot_mismatch``
   * - R5
     - Bridged-T C3 returned into a reference leg raises the undershoot to 1.25% and shifts the peaking
       time.
     - serious
     - Every C3 returns to VSS.
     - ``pulse`` bench, rows ``peaking_time`` and ``undershoot``
   * - R6
     - Benches with ideal references report 0.40% and 394 ns where the channel gives 1.25% and 389 ns.
     - serious
     - Every bench instantiates the real bias block. Our channel benches go further and use the whole
       channel with its detector and output loads.
     - every bench
   * - R7
     - A leakage-only QFG pseudo-resistor leaves the boosters off for milliseconds after power-up or
       overload.
     - serious
     - Pseudo-resistors biased from a replica, reset switches closed by POR, start-up taken on the inner
       nodes of the CSA.
     - ``startup`` bench, row ``startup_boosters``; overload run outside CI (not yet run)
   * - R8
     - At 100 MHz playback 1.1% of the charge leaves with C_INJ.
     - serious
     - Injections at 10 MHz or less, VPARK leg of at least 0.5 mS with 2 pF.
     - ``testmode`` bench at 10 MHz, rows ``test_charge`` and ``test_charge_mismatch``
   * - R9
     - Opposite passive and temperature corners spread the peaking time over 318 to 483 ns.
     - serious, no untrimmed fix
     - Typical peaking time centred at 395 ns. The crossings are listed misses.
     - ``pulse`` bench at the CI corners; crossing runs outside CI (not yet run)
   * - R10
     - The noise table left out the splitter and the differentiator amplifier.
     - minor
     - R_F = 24 MOhm and both lines added, 245 e- in all.
     - ``noise`` bench, rows ``enc`` and ``enc_stretch``
