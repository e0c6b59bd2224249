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

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 100 kOhm bridged-T resistors, R6 of bt1 alone adds about 300 e- rms, because every source
       after the differentiator sees the DC gain of both sections.
     - serious
     - Bridged-T resistors scaled down by 8 (bt1) and 4 (bt2) with the capacitors scaled up, and gain
       moved forward to the differentiator (3.0 mV/fC at DIFF, G1 = 3.2, G2 = 1.76).
     - ``noise`` bench, rows ``enc`` and ``enc_stretch``
   * - S2
     - A 10 fC injection repeated in the pattern 1100 carries the VPARK error of the second top-plate
       move, and a bench with one 40 fC injection never sees it.
     - serious
     - The bench measures 10 and 40 fC, single and the second injection of 1100 at 10 MHz (less the
       single run). It shows the case: the replica VPARK sits about 4 mV from IN at tt, and over
       10 mismatch samples the second injection at 10 fC moves by up to 12.7%. Still open.
     - ``testmode`` bench, rows ``test_charge`` and ``test_charge_mismatch``
   * - S3
     - Boosters held in reset leave a plain cascode that passes every locked row.
     - serious
     - Rows on each booster's in-band loop gain (at least 15 dB) and its low-frequency corner (0.5 to
       5 kHz), and every pulse measurement refuses a run with POR asserted. The CSA loop gain at
       100 kHz is printed. A 60 dB bound there was not adopted, because with 8.8 pF on CSA_OUT the
       loop gain is held near g_m1 beta/(2 pi f C_L), about 50 dB, with or without boosting.
     - ``loop_boost_n`` and ``loop_boost_p`` benches, rows ``boost_n_gain``, ``boost_p_gain``,
       ``boost_n_corner``, ``boost_p_corner``
   * - S4
     - INL and ENC are specified on the extracted amplifier, but a configuration of kind models would
       judge them on the schematic.
     - serious
     - The linearity and noise measurements print ``inl_pct`` and ``enc_e`` only when the simulated
       CSA is an extraction, and the schematic figures under other names. Both rows stay open until the
       CSA is drawn.
     - ``linearity`` and ``noise`` benches, rows ``inl`` and ``enc``
   * - S5
     - The injection switch on IN couples supply ripple and adds leakage noise, but the supply and
       noise benches would leave it out.
     - minor
     - Every channel bench holds the whole channel, with the injection cell parked and its PARK pin
       driven from the same VDD.
     - ``supply`` and ``noise`` benches

Review of the first landing
---------------------------

The first transistor-level cut was read against the specification, with a ``.noise`` run split by
device at each corner. Its findings changed the architecture in two places: the test mode now
holds eight injection units instead of one capacitor, and the CSA's noise sources were mended at
their causes. The eight units change the test mode's topology from one capacitor stepped twice to
eight equal capacitors stepped once each, because a replica park level cannot put a reconnected
top plate within the 1 mV that 1% at 10 fC needs, while a top plate that stays on IN for the whole
pattern carries no park error at all.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ENC of 366, 344 and 404 e- at tt, slow and fast on the schematic, led by the n booster's
       input flicker, M_F and R_0.
     - serious
     - The n booster input is a stack of five 0.15/0.15 um devices, M_F is 0.15/20 um with R_F of
       37 to 234 MOhm over the corners, CCN is 3 pF; the extracted channel then gave 333, 326 and
       350 e-. The shaper amplifiers' input pairs are now 160/1 um, and VIN_REF reaches the
       differentiator and bt1 amplifiers through a 16 kHz filter. The extracted channel gives
       279.6, 275.8 and 291.2 e- at tt, slow and fast (``noise`` bench), within the aim of 300 e-.
       R_0 stays at 132 e- at fast: more pole-zero units slowed the fast path past 40 ns.
     - ``noise`` bench, rows ``enc`` and ``enc_stretch``; ``make noise-devices``
   * - L2
     - The second injection of 1100 at 10 fC read 3.6% low at tt and 12.7% over 10 samples.
     - serious
     - Eight injection units, one for each pattern bit, with their top plates on IN for the whole
       pattern.
     - ``testmode`` bench, rows ``test_charge`` and ``test_charge_mismatch``
   * - L3
     - Peaking time within 0.7% and 1.3% of its limits at the CI corners.
     - serious
     - After the shaper amplifier change tau_n is 243.7 ns, which re-centres the typical at
       394.9 ns (475.6 and 323.4 ns at slow and fast). Five crossings leave the window by up to
       3.9 ns, a listed miss that no centring of the untrimmed shaper avoids.
     - ``pulse`` bench, row ``peaking_time``; ``make crossings``
   * - L4
     - Leaf schematics were device grids with no wires, and no cell had a symbol.
     - minor
     - The CSA is drawn with wires and every leaf cell has a symbol. The other grids remain.
     - ``make netlist``, LVS of the drawn CSA
   * - L5
     - Newton finds no operating point, so a power-up transient stands in for it.
     - minor
     - Newton now starts from nodesets of each corner's operating point and converges; source
       stepping and then the power-up transient stay as the fallbacks, and every pulse record is
       refused with POR asserted.
     - every pulse measurement, ``make nodesets``
   * - V1
     - A pattern fired again at once piles its charge onto C_F.
     - serious
     - The sequencer holds TM_BUSY through a cool-down of 8192 cycles (819 us at 10 MHz). With R_F
       now 191 MOhm at the slow corner, five tau_F is about 530 us, more than the planned 1024
       cycles. TM_FIRE and TM_LOAD are ignored while TM_BUSY is high.
     - ``logic`` bench (cool-down at the real parameters, TM_FIRE and TM_LOAD while busy), ``make
       testmode-records`` (1100 at 40 fC fired twice)
   * - V2
     - Long bias filters break the start-up rows.
     - serious
     - The one line filtered below 1 kHz, REFS at 790 Hz, has a POR transmission gate across its
       4 MOhm resistor, so REFS follows VIN_REF while the bias starts.
     - ``startup`` bench
   * - V3
     - The differentiator's swing leaves little room for more gain.
     - minor
     - The differentiator's gain rose from 3.0 to 3.5 mV/fC, the 1.4 times the plan's 2.5 that the
       swing allows. At 70 fC its output rises by about 240 mV at tt.
     - ``linearity`` bench at every corner (row ``inl``)
   * - V4
     - A reset must raise park, not drop it.
     - minor
     - Inside each unit the bottom plate moves through a slower inverter chain than the top plate,
       and the sequencer's asynchronous reset raises park and clears inj together.
     - ``logic`` bench (reset in the middle of a pattern), the reset test in Icarus (row
       ``logic_reset``)
   * - V5
     - The VIN_REF replica's mismatch uses the whole undershoot budget.
     - minor
     - Kept binding. Ten samples give 0.66% at worst.
     - row ``undershoot_mismatch``
   * - V6
     - Nothing parks the injection units before the sequencer is reset.
     - minor
     - POR forces park inside inject.
     - ``startup`` bench, figure ``park_error_mv``
   * - V7
     - M_F's noise might be that of a distributed RC line.
     - minor
     - Mostly not. The kit's PSP model sets M_F's channel noise factor to 1.85, so M_F is made
       narrow rather than long, which also shrinks its gate-induced noise.
     - ``feedback`` bench (``rf_mohm``), ``make noise-devices``

Review of the second landing
----------------------------

The channel with the drawn CSA was read again, with its netlists, its noise by device, its layout
and its model. The rows below are the cases that the noise, reference and bias changes cover. This
review numbers its cases S1 to S12 afresh, so they are not the cases of the second reading above.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S5
     - At the fast corner what follows CSA_OUT and the bias gave 73 % of the ENC power, and M1's
       noise was 90 % flicker on 12 um2 of gate (291 e- from 100 Hz, 306 e- from 1 Hz).
     - serious
     - One filtered reference for the three slow stages (slow_reference), 32 pole-zero units behind
       a 2 kOhm resistor, the gain moved forward with the bridged-T resistors at half their level,
       320/1 um input pairs, M1 as two stacked 160/0.15 um devices, and the bias core at four times
       its area. ENC from 1 Hz is 200.7, 190.8 and 220.5 e- at tt, slow and fast (commit c649fe2,
       CSA extracted).
     - ``noise`` bench, rows ``enc`` and ``enc_stretch``; ``make noise-devices`` at each corner
   * - S6
     - ENC was integrated from 100 Hz, where the output spectrum was still flat, because the
       references enter after the differentiator.
     - serious
     - The noise bench integrates from 1 Hz and prints the share below 1 kHz, now 6.7, 7.7 and
       5.7 % at tt, slow and fast, and the ENC above 1 kHz.
     - ``noise`` bench (``enc_low_pct``, ``enc_above_1k_e``)
   * - S11
     - Two mismatch samples of the power bench at tt read 2.68 and 2.72 mW against 2.54 mW.
     - minor
     - The CSA's current reference moved every branch: the splitter and IB_CSA spread 4.3 % and the
       core 2.1 % over 10 samples. The core diode and its mirrors have four times their area, and
       the splitter and IB_CSA now spread 2.4 %. Ten samples at tt read 2.63 to 2.81 mW around
       2.71 mW (commit c649fe2).
     - ``power`` bench over 10 samples at tt, recorded in the design notes (not a row)


Later findings
--------------

Cases found in the channel after the second landing, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With SLOW_OUT unloaded the peaking time read 319.3 ns at fast.
     - minor
     - Output filter at 1.33 kOhm and 30 pF, where 1 pF moves its pole by 3 %; shaper re-centred.
     - ``pulse`` bench, row ``peaking_time_unloaded``
   * - F2
     - The start-up rows named no supply ramp. After a 1 ms ramp at slow the booster nodes stay
       unsettled beyond 1 ms.
     - minor
     - The rows state the 10 us ramp, and the datasheet lists the 1 ms case.
     - ``startup`` bench
