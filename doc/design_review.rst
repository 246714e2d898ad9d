Design review
=============

The plan was reviewed before design work started. Each finding below was worked by hand from the
specification and the plan, with a concrete failing case, and the plan was fixed. The last
column names what covers the finding in this tree, what kind of check it is (a row of the
project's own configuration, a locked row, or a bench run by hand) and what it showed. Every
figure is from the schematic and names its bench; the runs are listed in the README.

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
       ± 0.45 V): 1.78 kOhm and 1.46 kOhm against 2 kOhm, met. Locked rows ``phase_margin`` and
       ``hold_phase_margin`` at ss_cold: 68.3 and 49.6 degrees. The conversions at ss_cold give
       codes 32, 378, 569 and 908 for 32, 377, 569 and 909.
   * - 2
     - The summing node sits at vcm + Vos while both pairs sample at vcm, so the converter
       offset is about 2.2 Vos. With the small input pair the plan allowed, all five mismatch
       samples pass with a probability of only 0.1 to 0.7.
     - misses conversion_mismatch
     - sigma(Vos) at most 1.4 mV for the whole OTA, and a regular nfet_01v8 input pair of at
       least 16 um2 a device (the cell has 72/0.5, 36 um2).
     - Project row ``ota_offset`` (bench ``ota_offset``, seeds 1 to 5 as in
       ``conversion_mismatch``): -2.73, -1.72, +0.24, -0.99 and +0.06 mV, met against its 3.6 mV
       bound. A seed draws other devices in another deck, so these are not the offsets of the
       conversion runs. Locked row ``conversion_mismatch`` (CI): 5 LSB worst against 6, met.
   * - 3
     - The phase generator accepted enables up to 3 ns after the edge with a window of 1 to
       4 ns. At ff_hot C3's sampling switch closed again after the window; with enables at
       0.1 ns the DAC switches moved before the early switches opened.
     - misses conversion and residue_error
     - A three-step window at every edge, every switch open until 4 to 6 ns after it. The
       sequencer runs on clk_seq, which follows step 3, so its enables change inside the window.
     - Project rows ``phasegen_order``, ``phasegen_reclosures``, ``phasegen_enables``,
       ``phasegen_step`` and ``phasegen_window_end`` (bench ``phasegen`` at every corner,
       enables launched 0.1 ns and 3 ns after clk_seq): no order violation, reclosure or enable
       error, steps at least 0.35 ns apart. The window end, step 4 through an RC, comes at 4.7 to
       4.8 ns at ff_hot but at 6.2 to 6.3 ns at tt and 9.3 to 9.4 ns at ss_cold, which misses the
       6 ns target and is listed as pending. The convert runs give the sequencer a 3 ns
       clock-to-output at every corner; at ff_hot they convert within 3 LSB.
   * - 4
     - At 1.7 V an output at vcm ± 0.425 V leaves 0.40 V for each two-device stack, and gain was
       asked only over ± 0.4 V. NMOS Vdsat grows with temperature, so ss at 85 C is tighter than
       ss_cold.
     - degrades residue_error
     - 0.40 V a stack, Vdsat at most 0.12 V a device at both slow conditions, 70 dB over
       ± 0.425 V per side, cascode biases 0.05 V above Vdsat.
     - Project row ``ota_gain`` (bench ``ota_gain``, ss at 1.7 V, -20 C and 85 C): 75.3 dB at
       -20 C but 68.2 dB at 85 C, at the low end of the swing, so the row is missed and listed as
       pending. The mirror output device runs at 0.20 V of Vdsat there.
   * - 5
     - The residue error budget summed to 0.1535 % with every part on target, above the 0.15 %
       row.
     - misses residue_error
     - Finite gain 0.09 % with beta at least 0.37, settling 0.02 %, injection 0.02 %, layout
       0.01 %.
     - Locked row ``residue_error`` (bench ``residue``, CI): 0.057 % at tt, 0.031 % at ss_cold and
       0.117 % at ff_hot, met on the schematic. The extracted MDAC is not drawn yet.
   * - 6
     - The conversion deck ran eleven times at 8 to 16 minutes each, and faults reran it at every
       corner: 45 to 80 minutes of CI against 30.
     - misses the CI aim
     - One input a run, one frame after start-up, CPU budgets a run, and no planted fault on
       the conversion rows.
     - CI's ``signoff run``: the conversion rows make 32 runs of the convert deck, 6 to 7.5
       minutes each at tt and ss_cold with eight runs sharing the eight cores, against the 4
       planned; the bench keeps minutes = 35. The whole CI took 44 minutes on eight cores. With
       the first phase generator a run took 13 to 16 minutes and CI did not finish within its
       two hours (doc/failures.md).
   * - 7
     - Four frames in 20 us put the first conversion 2 us after the supply ramp, while start-up
       only promises the output common mode 3 us after it.
     - degrades margin
     - The convert deck releases rst_n once the common mode has settled and converts one frame.
     - The convert deck ramps the supply in 0.5 us and releases rst_n 1 us after the ramp,
       while the sequencer's reset holds the outputs at vcm, and samples the input about 4 us
       after the ramp. It prints ``hold_cm_error_mv``: -23 mV at tt, -28 mV at ss_cold and
       -20 to -21 mV at ff_hot (CI's signoff run). Locked row ``startup``: 9.6,
       12.7 and 5.6 mV at tt, ss_cold and ff_hot against 25 mV, met.
   * - 8
     - A slip that left C1 as the feedback capacitor in both a1 and a2 would pass every row: the
       drawn capacitors are equal, so both residues are 2V - D Vref, and the model's INL uses its
       own equations. With C2/C1 off by 0.5 % the residue at 0.2 V would step by 2 mV (1.3 LSB)
       at a decision.
     - defeats the averaging unseen
     - A row on the transistors with the capacitor pairs made unequal.
     - Project row ``capacitor_averaging`` (bench ``averaging``: the sequencer and one phase
       generator drive two MDACs through two bit cycles, one with C2 and C4 2 % larger; the mean
       second-cycle residues must agree within 1 mV): 0.18 mV at tt, 0.12 mV at ss_cold and
       0.08 mV at ff_hot (CI), met, while the a1 and a2 residues of the unequal pair differ by
       20 mV. The planted fault ``no_exchange`` removes the exchange from the sequencer; under it
       CI reads 3.9 to 4.1 mV and the row fails, as it must.
