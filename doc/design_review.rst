Design review
=============

The plan was reviewed before design work started. The findings below were worked by hand from
the specification and the plan, each with a concrete failing case; the plan was then fixed. The
last column says what covers each finding in this tree, what kind of check it is, and what it
showed on the schematic. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - At ss_cold (1.7 V, -20 C) a regular-Vt transmission gate at vcm = 0.85 V conducts on
       neither half, so every summing-side switch, and every DAC switch once the residue is 0, is
       nearly open or needs W/L of about 25.
     - blocks the design
     - The tgate uses nfet_01v8_lvt and pfet_01v8_lvt with L = 0.35 um (4/0.35 and 8/0.35), and
       its capacitance is counted on the summing node.
     - Project row ``switch_resistance`` (bench ``tgate``, ss at 1.7 V, -20 C and 85 C, vcm
       ± 0.45 V): RESULT_TGATE. Also the ``loop`` rows at ss_cold and the -0.75 V conversion at
       ss_cold.
   * - 2
     - The summing node sits at vcm + Vos while both pairs sample at vcm, so the converter
       offset is about 2.2 Vos. With the small input pair the plan allowed, sigma(Vos) is 2 to
       3.5 mV and all five mismatch samples pass with probability 0.1 to 0.7.
     - misses conversion_mismatch
     - An offset budget of sigma(Vos) at most 1.4 mV; a regular nfet_01v8 input pair of at least
       16 um2 (the cell has 72/0.5, 36 um2).
     - Project row ``ota_offset`` (bench ``ota_offset``, the five seeds of conversion_mismatch):
       RESULT_OFFSET. The row ``conversion_mismatch``: RESULT_MISMATCH.
   * - 3
     - The phase generator accepted enables up to 3 ns after the edge with a window of 1 to
       4 ns. At ff_hot C3's sampling switch closed again after the window and C3 held a value off
       by up to 0.27 V; with enables at 0.1 ns the DAC switches moved before the early switches
       opened.
     - misses conversion and residue_error
     - A three-step window at every edge, all switches open until 4 to 6 ns after it; the
       sequencer runs on clk_seq, delayed in the phase generator, so its enables change inside
       the window.
     - Project rows ``phasegen_order``, ``phasegen_reclosures``, ``phasegen_enables``,
       ``phasegen_step`` and ``phasegen_window_end`` (bench ``phasegen`` at every corner, enables
       0.1 ns and 3 ns after the edge): RESULT_PHASEGEN. The convert runs at ff_hot use a 2 ns
       clock-to-output in the sequencer's bridge.
   * - 4
     - At 1.7 V an output at vcm ± 0.425 V leaves 0.40 V for each two-device stack, and gain was
       asked only over ± 0.4 V. NMOS Vdsat grows with temperature, so ss at 85 C is tighter than
       ss_cold.
     - degrades residue_error
     - 0.40 V a stack, Vdsat at most 0.12 V a device at both slow conditions, 70 dB over
       ± 0.425 V per side, cascode biases 0.05 V above Vdsat.
     - Project row ``ota_gain`` (bench ``ota_gain``, ss at 1.7 V, -20 C and 85 C): RESULT_GAIN.
   * - 5
     - The residue error budget summed to 0.1535 % with every part on target (1/(A beta) at 70 dB
       and beta = 0.43 is 0.0735 %), above the 0.15 % row.
     - misses residue_error
     - Finite gain 0.09 % with beta at least 0.37, settling 0.02 %, injection 0.02 %, layout
       0.01 %, 0.14 % in all.
     - The row ``residue_error`` at every corner (bench ``residue``): RESULT_RESIDUE.
   * - 6
     - The conversion deck ran eleven times at 8 to 16 minutes each, and faults reran it at every
       corner: 45 to 80 minutes of CI against 30.
     - misses the CI aim
     - One input a run, one frame after start-up, CPU budgets a run, and no planted fault on the
       conversion rows.
     - The timed ``convert`` run at ss_cold sets the bench's minutes; the README lists each
       bench's CPU time: RESULT_CPU.
   * - 7
     - Four frames in 20 us put the first conversion 2 us after the supply ramp, while start-up
       only promises the output common mode 3 us after it.
     - degrades margin
     - The convert deck releases rst_n about 4 us into the run, 3 us after the ramp, and
       converts one frame.
     - ``convert`` prints ``hold_cm_error_mv``, the output common mode at the hold, and the row
       ``startup`` holds the 3 us figure: RESULT_CM.
   * - 8
     - A slip that left C1 as the feedback capacitor in both a1 and a2 would pass every row: the
       drawn capacitors are equal, so both residues are 2V - D Vref, and the model's INL uses its
       own equations. With C2/C1 off by 0.5 % the residue at 0.2 V would step by 2 mV (1.3 LSB)
       at a decision.
     - defeats the design's purpose unseen
     - A row on the transistors with the capacitor pairs made unequal.
     - Project row ``capacitor_averaging`` (bench ``averaging``: the sequencer, phase generator
       and MDAC through two bit cycles with C2 and C4 2 % larger, mean second-cycle residue within
       1 mV of the equal-capacitor run): RESULT_AVERAGING. The planted fault
       ``no_exchange`` removes the exchange in the sequencer and must fail that row.
