Design review
=============

The plan was reviewed twice: before design work started (findings 1 to 7) and once the first whole
circuit converted on the schematic (findings 8 to 17, from its waveforms and from a second reading
of the plan). Each finding below has a concrete failing case, and the plan was fixed. The last
column names what covers the finding in this tree, what kind of check it is (a row of the
project's own configuration, a locked row, or a bench run by hand) and what it showed.

Unless a cell says otherwise, a figure comes from ``signoff run signoff/areflip.toml`` on
commit 71d825d, the run that CI makes, run in place by ``make check`` (SIGNOFF PASS), in which the MDAC core (OTA, CMFB, both capacitor pairs and
their switches) is the extracted layout and the comparators, bias and phase generator are
schematic, and the model takes its parameters from block runs on that core. "make corners", "make mc" and "make crossings" name the runs of those targets whose
output is in ``results/``, on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - At ss_cold (1.7 V, -20 C) a regular-Vt transmission gate at vcm = 0.85 V conducts on
       neither half. Every summing-side switch sits at vcm, and so does every DAC switch once
       the residue is 0.
     - blocks the design
     - The tgate uses nfet_01v8_lvt 4/0.35 and pfet_01v8_lvt 8/0.35, and its capacitance is
       counted on the summing node.
     - Project row ``switch_resistance`` (bench ``tgate``, ss at 1.7 V, -20 C and 85 C, vcm
       ± 0.45 V, schematic switch): 1.78 kOhm and 1.46 kOhm against 2 kOhm, met. Locked rows
       ``phase_margin`` and ``hold_phase_margin`` at ss_cold, extracted: 73.0 and 56.2
       degrees. "make corners" at ss_cold: codes 32, 377, 569 and 908 for 32, 377, 569 and 909.
   * - 2
     - The summing node sits at vcm + Vos while both pairs sample at vcm, so the converter
       offset is about 2.2 Vos. With the small input pair the plan allowed, all five mismatch
       samples pass with a probability of only 0.1 to 0.7.
     - misses conversion_mismatch
     - sigma(Vos) at most 1.4 mV for the whole OTA, and a regular nfet_01v8 input pair of at
       least 16 um2 a device (the cell has 72/0.5, 36 um2).
     - Project row ``ota_offset`` (bench ``ota_offset``, schematic OTA, seeds 1 to 5 as in
       ``conversion_mismatch``): 0.38, 0.06, 0.22, 1.77 and 0.78 mV, met against its 3.6 mV bound. A seed draws other
       devices in another deck, so these are not the offsets of the conversion runs. Locked row
       ``conversion_mismatch``: 3 LSB worst of five samples against 6 LSB; "make mc"
       (30 samples): worst 8 LSB, 5 of 120 conversions beyond 6 LSB, every error an offset with a spread of 3.05 LSB (finding 19).
       A model run with the OTA's offset raised by 3 mV (the tt transfer of the model bench
       shifted by 3 mV, run by hand in ``build/hand``) converts the four inputs to 37, 383, 575
       and 914 instead of 32, 377, 569 and 908, 5 to 6 LSB, more than the finding's 4 LSB
       because the summing node's island is 418 fF and not the planned 170 fF, and because each
       amplify phase adds the offset again (finding 19).
   * - 3
     - The phase generator accepted enables up to 3 ns after the edge with a window of 1 to
       4 ns. At ff_hot C3's sampling switch closed again after the window; with enables at
       0.1 ns the DAC switches moved before the early switches opened.
     - misses conversion and residue_error
     - A three-step window at every edge, every switch open until the window ends. The
       sequencer runs on clk_seq, which follows step 3, so its enables change inside the window.
     - Project rows ``phasegen_order``, ``phasegen_reclosures``, ``phasegen_enables`` and
       ``phasegen_step`` (bench ``phasegen`` at every corner, enables launched 0.1 ns and 3 ns
       after clk_seq): no order violation, reclosure or enable error, steps at least
       0.35 ns apart. The window end is now bounded by the enable margin (finding 8) and,
       from above, by ``phasegen_window_end`` (12 ns, the plan's switch timing): 6.42 ns at ff_hot, 8.17 ns at tt and 11.18 ns at ss_cold, met.
   * - 4
     - At 1.7 V an output at vcm ± 0.425 V leaves 0.40 V for each two-device stack, and gain was
       asked only over ± 0.4 V. NMOS Vdsat grows with temperature, so ss at 85 C is tighter than
       ss_cold.
     - degrades residue_error
     - 0.40 V a stack, Vdsat at most 0.12 V a device at both slow conditions, gain over
       ± 0.425 V per side, cascode biases 0.05 V above Vdsat.
     - Project row ``ota_gain`` (bench ``ota_gain``, schematic OTA, ss at 1.7 V, -20 C and 85 C,
       now 70.6 dB, finding 16): 77.2 dB at -20 C and 71.2 dB at 85 C, met. See finding 10 for the crossing where it is not.
   * - 5
     - The residue error budget summed to 0.1535 % with every part on target, above the 0.15 %
       row.
     - misses residue_error
     - Finite gain 0.08 % (finding 16), settling 0.02 %, injection 0.02 %, summing-node coupling
       0.02 % (finding 15), layout 0.01 %.
     - Locked row ``residue_error`` (bench ``residue``, every amplify phase of both pairs,
       extracted core): 0.054 % at tt, 0.050 % at ss_cold and 0.070 % at ff_hot, met.
   * - 6
     - The conversion deck ran eleven times at 8 to 16 minutes each, and faults reran it at every
       corner: 45 to 80 minutes of CI against 30.
     - misses the CI aim
     - One input a run, one frame after start-up, CPU budgets a run, and no planted fault on
       the conversion rows.
     - The README's CPU table, from CI's run of commit f7c60ba: 32 convert runs of 94 to
       126 s each with eight sharing the cores, 58 minutes of the 1.6 run-hours; CI took
       12.5 minutes. See findings 12 and 17.
   * - 7
     - Four frames in 20 us put the first conversion 2 us after the supply ramp, while start-up
       only promises the output common mode 3 us after it.
     - degrades margin
     - The convert deck releases rst_n once the common mode has settled and converts one frame.
     - The convert deck ramps the supply in 0.5 us and releases rst_n 0.3 us after the ramp,
       while the sequencer's reset holds the outputs at vcm, and samples the input 3.1 us later.
       It prints ``hold_cm_error_mv``: -2.3 to -3.7 mV at tt, -9.9 to -11.6 mV at ss_cold and +8.0 to +9.6 mV at ff_hot ("make corners", extracted core). Locked row
       ``startup``: 0.08, 5.8 and 6.6 mV at tt, ss_cold and ff_hot against 25 mV, met.
   * - 8
     - At ff_hot the +0.62 V input was held as 0.6161 V, 0.64 % short, and converted to 906 for
       909. From 5.3 to 5.5 ns after the hold's clock edge C1's plates were back in their
       tracking state: the window had ended before the sequencer's enables for the hold arrived,
       so the switches closed again as they were and then opened all at once, without the
       three-step order, when the enables came.
     - misses conversion once the core is drawn
     - The cause was in the bench's sequencer: d_cosim adds an output delay of 1 ns of its own
       unless its model sets one, so the enables came 4 ns after clk_seq, not the 3 ns of
       ``logic_delay``, and the phasegen bench, which launched its enables at exactly their
       delay, never saw it. d_cosim now has its delay set to 1 ns and the clock's delay buffer
       ``logic_delay`` less 1 ns. The window end is timed from clk_seq through 45 kOhm, not from
       step 4, and sized at the fastest condition (finding 13); the ramp rises into an inv_2,
       whose low threshold shortens the slow corners.
     - Project row ``enable_margin`` (convert, least over the frame, every corner and input):
       with the 3 ns clock-to-output of the first benches, 1.64 to 1.73 ns at ff_hot, 2.73 to
       2.86 ns at tt and 5.01 to 5.15 ns at ss_cold ("make corners"); rechecked with the routed
       sequencer's clock-to-output from the flow (2.15 ns at 1.7 V, 1.10 ns at 1.8 V, 1.05 ns at
       1.9 V where d_cosim allows no less than its own 1 ns against the flow's 0.72 ns), 3.42 ns
       at ff_hot, 4.59 to 4.63 ns at tt and 5.91 to 5.97 ns at ss_cold, met. Project row ``phasegen_enable_margin`` (enables 3 ns after clk_seq):
       3.22 ns at tt, 5.55 ns at ss_cold and 1.81 ns at ff_hot, met. The race on the earlier circuit is kept as two cases of the margin
       measurement (``tests/cases/phasegen_race_ff_hot.txt`` and ``phasegen_race_ff_cold.txt``,
       its gates with enables 4 and 3 ns after clk_seq): -0.77 ns at ff_hot and +0.20 ns at ff,
       -20 C, 1.9 V. Conversion at ff_hot: codes 32, 377, 569 and 908 for 32, 377, 569 and 909
       ("make corners").
   * - 9
     - The residue bench measured pair A's first cycle only, while the row asks for every amplify
       phase. In the convert runs at +0.62 V, pair B's first amplification was 1.0 mV off at tt
       (0.125 % of 0.8 V) against 0.1 mV for pair A.
     - misses residue_error
     - The residue bench runs four frames (below) and reports the worst phase of both pairs. The
       pair-B error came from the comparators: the strobe fell at the rising clock edge, so the
       StrongARM latches reset just as step 1 opened the sampling switches, and their kickback,
       which depends on the decision they held, moved the output by 1 to 3 mV while C3 sampled
       it. The strobe now ends at the window end after the falling edge, 30 ns or more before
       the next sampling edge, through a NOR latch that gives it one fast fall.
     - Locked row ``residue_error`` on that bench (finding 14), extracted core: 0.054 % at tt, 0.050 % at ss_cold and 0.070 % at ff_hot.
       Project rows ``phasegen_strobe_lead`` (at least 30 ns) and ``phasegen_strobe_fall`` (at
       most 0.5 ns): 35.6 ns and 0.25 ns at ss_cold, the worst corner for each, met. On the schematic, before the core was drawn, the convert run at
       +0.62 V amplified every cycle within 0.22 mV of its ideal after the change.
   * - 10
     - At ss, 85 C, 1.7 V the OTA gain was 68.2 dB at the -0.425 V end of the swing, and the
       output common mode at the hold was 23 to 28 mV below vcm, more than the 25 mV of CM error
       that the swing budget allows. The residue had not been run there.
     - degrades residue_error at a crossing
     - A 3:4 PMOS mirror with 40 uA branches, diode cascodes on vbcp (which also hold each mirror
       diode at its output's drain voltage, and so remove the CM error) and a trim of the cascode
       bias resistors.
     - Project row ``ota_gain``: 77.2 dB at -20 C and 71.2 dB at 85 C. Project row ``residue_error_slow_hot`` (bench
       ``residue`` at ss, 85 C, 1.7 V, extracted core): 0.079 %, met. The measured CM error
       at the hold, -2.3 to -3.7 mV at tt, -9.9 to -11.6 mV at ss_cold and +8.0 to +9.6 mV at ff_hot ("make corners"), is inside the 25 mV the swing allows, and the
       ota_gain bench sweeps each output over ± 0.428 V. At the crossing ss, 85 C, 1.7 V with
       the low resistor corner the gain is 69.1 dB ("make crossings"), listed in
       ``signoff/pending`` (key ``crossing_ota_gain``); the residue there is 0.102 %.
   * - 11
     - The hold phase margin was 49.6 degrees at ss_cold against 45 before any layout; extraction
       adds capacitance at the mirror, cascode and output nodes and only lowers it.
     - degrades hold_phase_margin
     - At least 5 degrees above each margin row on the schematic before the core was drawn.
     - Bench ``loop`` on the schematic MDAC before drawing: at least 71, 55 and 82 degrees
       (amplify, hold, CM) at the three corners. On the extracted core, locked rows
       ``phase_margin``, ``hold_phase_margin`` and ``cm_phase_margin``: 72.4, 57.5 and 85.1 degrees at tt, 73.0, 56.2 and 82.6 at ss_cold, 71.9, 57.3 and 85.7 at ff_hot, and
       signoff/mdac.toml judges ``phase_margin`` on the drawn cell alone: the same 72.4, 73.0 and 71.9 degrees, with DRC clean, LVS matched and SIGNOFF PASS.
   * - 12
     - CI took 44 minutes on eight cores for the schematic alone, 33 of them conversions, and a
       convert run at tt alone took 150 s.
     - misses the CI aim
     - A convert run within 100 s at tt alone with its codes unchanged; CI within 60 minutes.
     - Profiled with ngspice's ``rusage``: XSPICE forces the truncation-error tolerance to 1.
       ``option xtrtol=4`` (the codes unchanged, the held input within 2 uV) and a release
       0.3 us after the supply ramp brought the schematic run to about 75 s; the extracted core
       doubles the cost of each Newton iteration, and a convert run now takes 94 s at tt alone
       on the idle machine (two runs), within the 100 s, but with little to spare (Design
       failures, "Conversion runs held back by XSPICE"; ``xtrtol=7`` was faster but stepped over
       the comparators' reset and gave wrong codes). CI's run of commit f7c60ba took 12.5
       minutes on eight cores.
   * - 13
     - The 3 ns clock-to-output stays fixed while the window shrinks with the cells, so the least
       enable margin is at ff, -20 C, 1.9 V, not at ff_hot.
     - blocks the design
     - The window is sized at that crossing, and the crossing is run.
     - "make crossings": convert at ff, -20 C, 1.9 V gives 32, 377, 569 and 908 with an enable
       margin of 1.35 to 1.39 ns with the 3 ns clock-to-output; the phasegen bench there reads
       1.44 ns. That crossing has not been rerun with the flow's clock-to-output, which is
       shorter and so widens the margin. Project row ``enable_margin`` at every corner (finding 8).
   * - 14
     - A pair-B residue case that starts from ± 0.8 V must use D = ± 1, and then V - D·Vref = 0,
       so pair B's output does not move and its settling is never tested.
     - misses residue_error
     - The residue bench holds ± 0.4 V and amplifies it on pair A with D = 0, then holds ± 0.6 V,
       amplifies it on pair A with D = ± 1 to ± 0.4 V and then on pair B with D = 0 to ± 0.8 V,
       a 0.4 V step. Each phase is compared with the ideal from the residue its capacitors
       actually held (read from the plates), in % of 0.8 V.
     - Locked row ``residue_error``: 0.054 % at tt, 0.050 % at ss_cold and 0.070 % at ff_hot, worst phase pair B in its second amplification (a2) of the ±0.6 V frame. The bench's tests
       (``tests/residue.test``) give it a run with a known error in the first and in the last
       phase, a stuck pair-B output, a missing phase and a garbled log.
   * - 15
     - Coupling from a summing node to its output adds to the feedback capacitor, which
       averaging does not remove: 0.1 fF a side costs 0.04 % of residue.
     - misses residue_error and model_agreement
     - Summing nodes between grounded shields, away from outputs and DAC-side nets; at most
       0.05 fF a side; the coupling read from the extraction.
     - Project row ``summing_coupling`` (command bench ``coupling``, which reads the extracted
       netlist and prints the worst coupling from either summing node to either output, each
       pair on its own): 0.0176 fF against 0.05 fF, met. The first drawing had 0.086 fF
       from MIM bottom contacts facing the next pair's top plates (Design failures, "Bottom
       contact facing the next top plate"). The model reads the coupling of each pair from the
       extraction (0.0142 fF pair A, 0.0123 fF pair B, means of the two sides) and keeps it as a
       capacitor of its own between the summing island and the output, whose charge it carries
       through every phase. Runs of the model by hand with the tt parameters (``build/hand``)
       show what lumping would hide: 1.25 fF as coupling gives INL 0.85 LSB and 33 for -0.75 V,
       the same 1.25 fF lumped into the island gives 0.11 LSB and 32; ``tests/model.test`` keeps
       that case (33 with 1.25 fF, 32 with half of it or lumped). Locked row
       ``model_agreement``: the same code on eleven of the twelve conversions and 1 LSB at
       ss_cold, +0.62 V (908 against 909), met; INL 0.10 to 0.16 LSB at the three corners.
   * - 16
     - At 68.2 dB, 1/(A·beta) is 0.104 % and the budget sums to 0.154 %, and the crossings ran only
       each block's shortest bench, so the residue row was never run where it fails.
     - misses residue_error at a crossing
     - Finite gain 0.08 % (A at least 70.6 dB at every corner and crossing); the residue bench at
       ss, 85 C, 1.7 V.
     - Project rows ``ota_gain`` (70.6 dB) and ``residue_error_slow_hot``, finding 10.
   * - 17
     - Eight runs sharing the cores take 2.4 to 3 times as long as one alone, so a budget of
       runs alone understates CI.
     - misses the CI aim
     - Budget on the shared time: a convert run within 100 s alone (about 4 minutes shared), CI
       within 60 minutes.
     - The README's CPU table, from CI's run of commit f7c60ba: convert runs of 94 to 126 s
       with eight sharing the cores, within the 4 minutes shared that the plan allows, and 94 s
       alone; CI took 12.5 minutes on eight cores, about 1.6 run-hours.
   * - 18
     - A slip that left C1 as the feedback capacitor in both a1 and a2 would pass every row: the
       drawn capacitors are equal, so both residues are 2V - D Vref, and the model's INL uses its
       own equations. With C2/C1 off by 0.5 % the residue at 0.2 V would step by 2 mV (1.3 LSB)
       at a decision.
     - defeats the averaging unseen
     - A row on the transistors with the capacitor pairs made unequal.
     - Project row ``capacitor_averaging`` (bench ``averaging``: the sequencer and one phase
       generator drive two MDACs through two bit cycles, one with C2 and C4 2 % larger; the mean
       second-cycle residues must agree within 1 mV; the MDACs are built from the schematic
       parts, because the drawn core has equal capacitors): 0.072 mV at tt, 0.110 mV at ss_cold and 0.134 mV at ff_hot, met. The planted
       fault ``no_exchange`` removes the exchange from the sequencer; under it the row reads
       3.9 to 4.0 mV and fails, as it must.

Finding 19 came from the project's own runs ("make mc") after the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 3 30 10 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 19
     - In 30 mismatch samples at tt the code errors are pure offsets (the fitted gain within
       0.1 %) with a spread of 3.05 LSB (4.8 mV) and a worst of 8 LSB, where the plan's budget
       gave 2 LSB: sigma(Vos) = 1.4 mV and a converter offset of 2.2 Vos. The OTA is on budget
       (1.33 mV over 30 samples of its own bench) and the held value's offset is 2.2 Vos (spread
       2.87 mV), but the code's offset is 1.66 times the held value's (correlation 0.99): each
       amplify phase adds the OTA's offset again, about 1.4 Vos in all, which the plan's factor
       left out.
     - misses conversion_mismatch (2 of 30 samples)
     - Not fixed. Each sample meets the 6 LSB of ``conversion_mismatch`` with a probability of
       about 0.95 at this spread, so five samples pass with about 0.77. Halving it needs about
       four times the input pair and mirror area, or auto-zeroing the OTA while pair A tracks,
       which the plan allows.
     - "make mc" (``results/mc.txt``); listed in ``signoff/pending`` under
       ``mc_offset_spread``. Locked row ``conversion_mismatch`` on its five seeds: 3 LSB.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges that CI
does not run ("make crossings", ``crossings/crossings.toml``, output in
``results/crossings.txt``), with the extracted MDAC core and the other cells on the schematic:
ss at 85 C and 1.7 V with the high passive corner (ss_hot), ff at 85 C and 1.7 V with the low
one (ff_hot_low), ff at -20 C and 1.9 V (ff_cold), ss at 1.7 V with the low passive corner
(ss_cold_rc_low, -20 C, and 85 C where a bench takes the temperature) and ff at 85 C, 1.9 V with
the high one (ff_hot_rc_high). ss at -20 C and 1.7 V is the CI corner ss_cold. The four
conversions ran at ff_cold, the fastest crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Crossing
     - What it showed
   * - ss_hot (ss, 85 C, 1.7 V, high R and C)
     - Residue 0.079 %. Margins 73.9, 59.2 and 84.0 degrees (amplify, hold, CM). OTA gain 71.2 dB (77.2 dB with the bench at -20 C). Switch 1.46 kOhm (1.78 kOhm at -20 C). Comparator threshold 214.3 mV, decision 2.13 ns at 1 mV. Phase generator: no order violation, reclosure or enable error; the latest window end of all, 10.96 ns against 12; enable margin 5.44 ns; strobe 11.5 ns wide, 5.4 times the decision time, 37.3 ns before the next edge, falling in 0.30 ns.
   * - ff_hot_low (ff, 85 C, 1.7 V, low R and C)
     - Residue 0.081 %, the worst of the crossings at -20 C or with a passive corner that follows the process. Margins 72.1, 57.6 and 85.3 degrees. OTA gain 71.4 dB. Switch 1.01 kOhm. Decision 1.63 ns. Window end 7.06 ns, enable margin 2.14 ns, strobe 6.81 ns (4.2 times the decision time), fall 0.22 ns.
   * - ff_cold (ff, -20 C, 1.9 V, low R and C)
     - The fastest condition. Enable margin 1.44 ns in the phasegen bench and 1.35 to 1.39 ns in the four conversions, the least of all (row 1 ns). Conversions 32, 377, 569 and 908 for 32, 377, 569 and 909, output CM at the hold within 1.4 mV. Steps 0.33 ns apart, the least (row 0.3 ns). Residue 0.051 %. Margins 71.4, 56.5 and 85.6 degrees. OTA gain 78.9 dB. Switch 0.73 kOhm. Decision 1.27 ns. Window end 5.99 ns, strobe 6.58 ns (5.2 times), fall 0.17 ns.
   * - ss_cold_rc_low (ss, -20 C and 85 C, 1.7 V, low R and C)
     - The two misses. At 85 C the OTA gain is 69.1 dB against 70.6 (the cascode biases drop less across their res_high_po resistors at the low corner); the residue at that condition is 0.102 % against 0.15 %, so the row the gain serves is met. The strobe is 8.51 ns wide, 2.57 times the 3.32 ns decision time against the three times the strobe rows ask at the corners, because the strobe follows the RC and the decision the transistors. Both are listed in ``signoff/pending``. Otherwise: residue 0.076 % at -20 C; margins 70.6, 53.5 and 82.3 degrees, the least of all; gain 73.8 dB at -20 C; switch 1.78 kOhm; window end 8.08 ns, enable margin 2.48 ns, fall 0.26 ns.
   * - ff_hot_rc_high (ff, 85 C, 1.9 V, high R and C)
     - Residue 0.047 %. Margins 73.8, 59.8 and 85.9 degrees. OTA gain 78.7 dB. Switch 0.81 kOhm. Decision 1.20 ns. Window end 9.41 ns, enable margin 4.79 ns, strobe 10.5 ns (8.7 times), fall 0.19 ns.

signoff judges every row of the configuration at each crossing it runs, so rows written for one
corner (the strobe widths for tt, ss_cold and ff_hot) print as missed at crossings they were not
written for; the table above reads each figure against the row for its own conditions.
