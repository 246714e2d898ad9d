# Design failures

Each entry is a failure met while the circuit was brought up and drawn, with its cause and the fix.

## OTA, CMFB and bias

**Hold margin of 35 degrees.** The PMOS cascodes were first 200/1 um. Their gate capacitance put a pole near 80 MHz at the cascode node and the hold-configuration margin fell to 35 degrees. The cascodes were shortened to L = 0.5 um (160/0.5), which moved the pole out.

**Cascode bias drifting with temperature.** A triode-device (Sooch) cascode bias raised the cascode source levels by about 55 mV from -20 to 85 C, and at ss, 85 C the PMOS cascode left saturation. A plain diode replica drifted more. The cascode biases now drop 5 uA across a res_high_po_0p35 resistor, which drifts little.

**Wrong sink split.** The tail mirror was drawn with L = 1 um and the sinks with L = 2 um, so the fixed part of each sink carried 37 uA instead of 15 uA and vbcm no longer matched the gate voltage the sinks needed. Every vbn-mirrored device now uses one 8.5/2 um unit.

**CMFB common mode 28 to 38 mV high.** The CMFB first used the full-size tgate cell as its switch. The channel charge of those switches, dumped on the 33 fF refresh capacitors each period, shifted the output CM. Minimum LVT switches (n 0.42/0.15, p 0.42/0.35) fixed it.

**Common-mode loop read as unstable.** Broken at the cmfb node, the CM loop gain was negative at DC: through the tail's output resistance, C1 and the input pair form a positive CM path above unity at DC. The CM loop is now broken at the OTA outputs with common-mode injection, where it is a single loop.

**False operating points in the loop bench.** Hot, switch leakage beat the 1 TOhm DC paths and left the summing nodes at 0.3 V with the OTA off, and an unclamped CM servo found a -19 V solution. The DC paths are now 1 GH inductors (a short at DC, over 6 TOhm at 1 kHz) and the servo is clamped.

**Output common mode 150 mV high at the hold.** The CMFB node carried the gates of the CMFB-steered sinks, about 1.35 pF against 200 fF of sense capacitance, so each refresh moved it by only 1.5 % and its time constant was about 67 periods. While the outputs were reset to vcm the node crept towards vbcm, and when the hold freed them the common mode jumped by 400 mV and was still 150 mV off at the comparator strobe. Six of the ten sink units now sit on vbn and four on the CMFB node (30 and 20 uA), and the refresh capacitors grew from 33 to 66 fF, which brings the time constant to about eight periods. The start-up error fell from 129 mV to 9.4 mV at tt.

**Gain at ss, 85 C, 1.7 V.** The 1:2 PMOS mirror outputs needed 0.2 V of Vdsat in a 0.42 V stack, and the gain was 68.2 dB at the swing end. Wider outputs lowered the hold margin, and shorter ones raised the offset. A 3:4 mirror with 40 uA branches, diode cascodes on vbcp and a trim of the cascode bias resistors give 71.2 dB there over +-0.428 V a side.

**Lead compensation dropped.** A resistor in series with each load capacitor added 7 degrees of hold margin, but it doubled the output kick at the comparators' reset, which then still fell on the sampling edge, and pair B's residue rose from 0.16 to 0.23 % at tt.

**Common mode 23 to 28 mV low at the hold.** The switched-capacitor CMFB settles the output common mode at vcm plus the difference between the gate voltage the sinks need and vbcm. The 1:2 mirror delivered 4.6 % less than twice the diode current, so the sinks needed 10 mV below vbcm, and releasing the outputs from their reset multiplied that by about 2.7. Diode cascodes hold each mirror diode at its output's drain voltage, and the error at the hold is now -1 to +9 mV on the schematic.

**CMFB gate-side PMOS switches.** Near 0.6 V the PMOS halves of the gate-side switches hardly conducted, and their channel charge did not cancel the NMOS halves' (17.8 mV at the hold at ff_hot in a test bench). They are removed.

**Converter offset 3.6 times the OTA's.** "make mc" (30 samples at tt, extracted core) gives code errors that are a pure offset (the fitted gain stays within 0.1 %), with a spread of 3.05 LSB (4.8 mV) and a worst of 8 LSB, where the plan expected 2 LSB from sigma(Vos) = 1.4 mV and a converter offset of 2.2 Vos. The OTA's own spread is 1.33 mV (30 samples of the ota_offset bench, tt), on budget. The held value's offset has a spread of 2.87 mV, 2.2 Vos as planned, and the code's offset follows it at 1.66 times (correlation 0.99): each amplify phase adds the OTA's offset again, about 1.4 Vos in all referred to the input, which the plan's factor left out. Not fixed: the locked row asks for five samples within 6 LSB, which each sample meets with a probability of about 0.95 at this spread (the five seeds of CI's run pass). Halving it needs about four times the input pair and mirror area, or auto-zeroing the OTA while pair A tracks, which the plan allows; it is listed in `signoff/pending`.

## Comparator

**Output glitch on decisions that stayed low.** Both internal nodes of the StrongARM latch dip to about 0.7 V together before one wins, so latch inputs that switch at vdd/2 both fired and q glitched for about 1 ns. The bench read a threshold of 199 mV from it. Inverters with a low switching point now sit in front of the NOR latch.

**Decisions flipping over a 4 mV band.** ngspice's default charge tolerance of 10 fC left the regenerating latch numerically undecided near threshold. The comparator bench sets `chgtol=1e-16`.

**Offset spread of about 18 mV.** Minimum-length latch devices gave an offset that the short integration barely divides. The latch devices are now 2/0.5 um, for 9 to 13 mV.

**Threshold 14 mV high.** The input gate charge kicks the OTA's output impedance (modelled by 2 kOhm and 250 fF). A weaker tail made it worse. It is not fixed; the input area is a compromise between offset and kickback, and the threshold stays inside its 60 mV allowance.

## Phase generator

**A delay cell that stops ngspice.** sky130_fd_sc_hd__dlygate4sd3 contains a pfet_01v8_hvt of W 0.42 um and L 0.5 um for which the BSIM4 model stops with a fatal error at ss. The delay lines use clkdlybuf4s50 cells.

**g and gb 0.15 ns apart.** With inv_2 on g and buf_2 on gb the two halves of a gate turned off up to 0.15 ns apart. clkinv_1 on g and clkbuf_2 on gb, both from one node, cross within 0.035 ns.

**clk_seq before step 3 at ff_hot.** clk_seq rose 0.04 ns before the last step-3 gate had opened. A full clkdlybuf4s50 now sits between step 3 and clk_seq.

**A calibrated window too slow to simulate.** The first phase generator held the window end to 4.7 to 5.2 ns at every corner with a ring oscillator counted over the clock's high phase, a 1-2-4-8 delay line and an enable latch in each channel (1557 transistors). Its own bench took 10 to 25 minutes a run and a conversion run would have taken about two hours. The window end became a plain chain of eleven delay cells and the channels lost their latch (about 460 transistors), which made a conversion run about ten times faster. The price was a window end of 8.4 ns at ss_cold, past the 6 ns target. The chain is long enough that an enable launched 3 ns after clk_seq still lands inside the window at ff_hot.

**Sign-off past its two hours.** A whole `signoff run` holds 32 conversion runs (three corners and five mismatch samples, four inputs each), and one took 13 to 16 minutes, so CI did not finish within its two hours. The time points of a conversion run sat in the first 8 ns after each clock edge, about 420 a period: the eleven-cell window-end chain puts 44 gate edges one after another behind every clock edge. The window end is now step 4 through an RC (res_high_po_0p35 of L = 20 um into a 10 x 10 um MIM capacitor) into an inverter, one smooth ramp. On the first 2.6 us of a conversion run (with a first RC of L = 46 um) this cut the time points from 14273 to 8062 and the analysis time from 312 s to 129 s (ngspice rusage, tt, one run each, schematic). The convert deck also ramps the supply in 0.5 us and releases the sequencer 1 us later, instead of 1.25 us after a 1 us ramp, and the comparator bench's last two transients step at 1 ns (its figures moved by under 0.6 mV and 4 ps). The price: the RC spreads over the corners as the chain did, and the window end is now 4.7 to 4.8 ns at ff_hot, 6.2 to 6.3 ns at tt and 9.3 to 9.4 ns at ss_cold (CI's signoff run, bench phasegen, schematic), against 4.8, 6.0 and 8.4 ns for the chain.

**Channels without their gb buffer.** Taking gb straight from each channel's NAND, without the clkbuf_2, cut the same 2.6 us to 89 s, but g then followed gb by 0.23 ns at ff_hot to 0.42 ns at ss_cold, clk_seq rose 0.15 to 0.2 ns before the last step-3 gate had opened, and at ff_hot with the sequencer's enables 3 ns after clk_seq the held input came out 7 % small (code 892 for 909 at +0.62 V; with enables 1 ns after clk_seq, code 908). The phasegen rows did not see it. The channels keep their clkbuf_2.

**Switches closing before the enables.** At ff_hot the switches closed again in their tracking state 4.7 ns after the hold's clock edge and opened together, without the three-step order, when the enables arrived at 5.4 ns, so the +0.62 V input was held 0.6 % short (0.6161 V, code 906). The convert deck's enables came 4 ns after clk_seq, not the 3 ns of logic_delay, because d_cosim adds an output delay of 1 ns of its own unless its model sets one, and the phasegen bench launched its enables at exactly enable_delay and never saw the race. The sequencer include now gives d_cosim 1 ns and the clock delay buffer logic_delay less 1 ns (1 ps in d_cosim gave time-reversal errors whenever ngspice rejected a step), and the window end is timed from clk_seq through 45 kOhm instead of from step 4 through 18 kOhm. The phasegen bench prints the enable margin, which on the old circuit is -0.77 ns at ff_hot with enables 4 ns after clk_seq and +0.20 ns at ff, -20 C, 1.9 V with 3 ns; on the new one it is at least 1.45 ns at every corner and crossing.

**Window stretched at the slow corners by its own inverter.** The old window end was a falling ramp into an inv_1 whose threshold, set by its hvt PMOS, sits at 0.33 vdd at ss_cold and 0.40 vdd at ff_cold, so the ramp took 3.4 ns from mid-rail to the threshold at ss_cold against 1.1 ns at ff_cold. The window spread 2.05 to 1 over the corners and a window sized for ff_cold ended at 11.8 ns at ss_cold. The ramp now rises into an inv_2, where the low threshold shortens the slow corners instead (1.88 to 1). A nand2 with tied inputs (2.09 to 1) and a nor2 did not help.

**Comparators reset at the sampling edge.** The strobe, NOR(ck, strobe_off), fell at the rising clock edge, so the StrongARM latches reset just as step 1 opened the sampling switches. Their reset kickback depends on the decision they hold and moved the output by 1 to 3 mV between 0.2 and 0.5 ns after the edge, which the sampling capacitor kept: pair B's first amplification at +0.62 V was 0.99 mV off at tt, and the new residue bench read 0.16 % on pair B. The strobe is now a nor3 of ck, strobe_off and endb, so it ends at the window end after the falling edge and the latches reset 35 ns or more before the next sampling edge. The same conversion then amplifies every cycle within 0.22 mV of its ideal.

**Comparators losing their decision at a slow reset.** With the strobe ended straight from endb, which comes off the window-end ramp, the strobe fell over about 1 ns. During that fall the comparator that had decided against its threshold set its output latch as well, so both hi and lo read 1 and the digit came out 0 instead of +1 or -1: +0.62 V at tt gave 767 for 909 (extracted core, truncation tolerance 4). Neither the phasegen bench (which read only the strobe's width and its end before the next edge) nor the comparator bench (its strobe comes from a buf_2) saw it, and an edge at the rising clock edge, which is sharp, never showed it. A NOR latch of two nor2_1, set by endb and cleared by ck, now turns the ramp into one fast edge, the strobe falls in 0.19 to 0.25 ns at the three corners (phasegen bench, steps of at most 0.2 ns), and a row bounds the fall at 0.5 ns. The same conversion then gives 908.

**Strobe and decision time follow different corners.** The strobe is timed by the RC, the comparator's decision by the transistors. At the crossing ss_cold_rc_low (slow transistors, low resistance and capacitance) the strobe lasts 8.5 ns against a decision time of 3.3 ns at 1 mV, 2.57 times rather than the three times the strobe rows ask at the corners. A longer strobe from a second resistor ended it 3.5 ns closer to the next sampling edge at ss_cold and was left out. It is recorded, not fixed.

**Bench flip-flops 1 ns late.** XSPICE d_dff models default to 1 ns output delays, so the bench's enables arrived 1 ns later than `enable_delay` said and gates reclosed after the window. The model sets its delays to 1 ps.

## MDAC and benches

**Bench DC paths to nodes that did not exist.** A bench element on `xmdac.sump` creates a new top-level node of that name rather than reaching the summing node inside the subcircuit, so the summing nodes and the CMFB node of the small-signal benches floated. The small-signal benches now build the MDAC from its parts (ota, cmfb, mdac_array), whose summing nodes and CMFB node are top-level nets.

**Supply rejection of 24 dB in one mismatch sample.** With each summing node tied to vcm at DC, the OTA's offset drove its outputs to the rails and the small-signal point was wrong. The DC paths now come from a servo that closes the differential loop at DC and holds the summing-node common mode at vcm.

**An all-off operating point.** Closing the loop at DC from each output to its summing node admits a solution with every node at 0 V, which the solver found. The servo that holds the summing-node common mode at vcm removes it.

**Output stuck at 0 V after start-up in the hold configuration.** With the supply ramped and the MDAC held in its hold configuration from the start, the summing nodes start at 0 V, the input pair stays off and the outputs stay at 0 V. The converter never starts that way, because the sequencer holds the track configuration (outputs and summing nodes reset to vcm) while rst_n is low. The start-up bench now tracks until 3.5 us and then holds.

**The averaging bench lost its sequencer in its second run.** The bench first ran the equal and the unequal capacitors one after the other with `alterparam` and `reset`, and d_cosim came back from the reset with no ports. One sequencer now drives two converters in one run.

**Residue bench started from an unsettled common mode.** With 15 tracking periods after the operating point, the output common mode at the first hold was still 48 mV above vcm, because the operating point leaves the CMFB's switched capacitors uncharged. The bench tracks for 25 periods before its first frame.

**Convert runs of an hour and more.** Floating nodes (held capacitor plates, open switches) made ngspice take about twelve Newton iterations a time point. `rshunt=1e12` (a 1 TOhm path from every node, 3 uV of droop on a 250 fF plate over 1 us) brought that to about four, and KLU halved the matrix time.

**Conversion runs held back by XSPICE.** ngspice cuts the truncation-error tolerance from 7 to 1 wherever a circuit holds XSPICE devices, which every deck with the co-simulated sequencer does. A conversion at tt took 131 s of analysis for 18,742 accepted and 5,105 rejected time points (ngspice rusage, schematic). `option xtrtol=4` brought it to about 75 s with the same codes and the held input within 2 uV. The extracted core then doubled the cost of each Newton iteration (1.7 ms against 0.8 ms: its transistors come out finger by finger, with about 1,300 wiring capacitors). At `xtrtol=7` a conversion ran faster, but the steps grew to 0.9 ns across the comparators' reset in mid-period and their output latches came out wrong: -0.75 V at ff_hot gave 256 at 7 and 32 at 4 and at 1, and a mismatch run at 7 (before the strobe latch) had six conversions of 120 off by up to 96 LSB. The deck stays at 4. With the sequencer released 0.3 us after the supply ramp instead of 1 us and the code read as valid rises, a conversion at +0.62 V takes 94 s at tt alone on the extracted core (ngspice on its own on the idle machine, the deck of commit 668edbf), just within the 100 s budget. `option bypass=1` saved another 10 % but moved the held input by 0.6 mV, and was left out.

## Layout

**Floating top plate beside the summing node.** On the extracted core every a2 residue came out 1.8 % large (residue error 2.3 %, code 906 for 909 at tt). The top-plate tracks of the two pairs run side by side, about 5.7 fF from C3's top plate to C1's and C2's. In a2 the sequencer sent C3's bottom plate to vcm while its top plate floated with the a1 residue on it, so that top plate swung by the whole residue and pushed its charge into the amplifying pair's top plates. The sequencer now leaves the first sampling capacitor on the output in a2, where its top plate stays at vcm within the small a1 to a2 change; the residue error on the extracted core fell to 0.10 % at tt.

**Clock feedthrough into the CMFB.** On the extracted core the output common mode at the hold came out 28 mV high at tt and 48 mV at ff_hot (schematic: -1 and +9 mV), and the start-up error was 24.1 mV at ff_hot against 25 mV. The CMFB's refresh-capacitor nodes couple to its clock lines unequally (1.02 fF to p1b against 0.59 fF to p1), so every clock edge leaves a charge on the refresh capacitors that the CMFB turns into a common-mode offset. Without those 16 capacitors the extracted start-up error at ff_hot was 6.7 mV. The clock lines now reach the switches on metal3 risers west of them and leave between the two clusters, no share-node track crosses a clock line, and grounded lines sit between the risers and the switches, so that every share node couples less than 0.1 fF to each clock line. A first attempt with the risers between the switches and the capacitors still left 0.25 to 0.36 fF, about 0.08 fF for each crossing. The extracted start-up error at ff_hot is now 6.1 mV.

**Gate lines onto floating top plates.** On the extracted core pair B's a1 residue carried a 0.6 mV offset (0.077 %), which took the residue error to 0.133 % at ff_hot. While C4's top plate floats between its sampling edge and the window end, svcm1 turns on, and its gate lines couple 0.30 fF into top4_p and 0.15 fF into top4_n. The difference stays on the pair as a differential charge until the next edge returns it. The cause was the east bank's gate lines, which ran past the p row to the north edge with nothing like them on the n side; a grounded metal2 line between them and the top-plate drops cut the coupling but left the difference. The bank's 18 lines now run on to the south edge as well, which makes the two sides mirror images (no p/n difference over the 56 lines in the extraction), and the residue error at ff_hot fell to 0.070 %.

**Bottom contact facing the next top plate.** Each MIM unit's metal4 bottom-plate contact faced the next unit's top plate about 1.7 um away, about 0.3 fF a gap. Between pairs that is coupling from the output to the summing node while the other pair samples the output, 0.086 fF a phase against the 0.05 fF budget. Mirroring columns 2, 4 and 5, a grounded metal4 line in the one gap where the pairs' plates face, and a metal4 sheet over the bottom-plate tracks brought it to 0.006 fF.

**Top-plate tracks at 0.8 um pitch.** They coupled about 10 fF to each other and loaded the summing node with about 60 fF. Grouping them by pair with wider gaps, and the ground plane under the summing-node runs only, brought that to 52 fF.

**Gate lines stopping short.** Gate lines that stopped at the n-side switch pads gave sump 1.7 fF more gate coupling than sumn. They now run through the whole n row.

**Mirrored switches meeting on the vss rail.** Tap rings of two switch cells mirrored about a shared vss rail were 0.16 um apart (diff/tap.3, li.3, mcon.2). The devices moved up 0.1 um in the cell.

**Metal3 halo.** A metal3 bar joining two dummy plates 1.19 um apart tripped the wide-metal spacing rule met3.3c. The column pitch became 10.85 um.

**Vias over a subcell's via.** Bus vias landing on the switch cell's own via1 made Magic report a partial overlap between subcells. The buses keep clear of those heights.

**Magic's grid.** Anything painted before the first generated device came out at twice its size (the OTA read 188 x 146 um), because Magic refines its internal grid when the first device arrives. Rails and taps are drawn after the devices.

**MiM neighbours.** Metal3 within 1.34 um of a MiM capacitor must be part of its plate, and a via2 may not sit under it. The CMFB's vss strap and bottom-plate vias were moved.

**Latch-up spacing.** Every diffusion must lie within 15 um of a tap, so the OTA has two more tap strips between its rows.

**Notch where a shield met its continuation.** The core's outer shield, 0.5 um wide, met the array's 0.3 um shield beside a via3 pad and left a 0.15 um notch (met4.2). The extension is drawn at the shield's own width.

**Long joins inside the switch.** Long parallel metal2 joins of the two switch terminals gave 2.5 fF from a to b. Short joins give 1.63 fF; the rest comes from the generator's source and drain strips.


## Model, logic and flow

**Model runs too slow for the histogram test.** The first model solved the summing node's charge by bisection through the OTA's transfer table and called small functions for every plate at every edge; a conversion took 19 ms in Icarus, so the ramp of 33,792 conversions would have taken 11 minutes. The transfer is piecewise linear, so the charge equation is now solved in closed form on the segment that holds its own answer, and the plate levels are set once when the enables are applied; a conversion takes 1.7 ms.

**Every enable read as unknown.** Icarus 13's `$isunknown` returns 1 for a concatenation even when every bit is known, so the model counted a switch conflict in every period and the sequencer's bench counted 255,613 failures on the clean sequencer. The model tests the reduction XOR of the enables against x instead, and the bench passes the bits through a function argument, where `$isunknown` is correct.

**`case` on a string.** Icarus 13 compares a string variable against a string literal in a `case` item with a width error at run time, so the model's parameter reader failed on its first line. The reader uses an `if` chain.

**A skipped SDC line went unnoticed.** A `set_input_delay` naming a missing clock only raised warning STA-0138, and the flow and the timing run gave the same slacks as before. The timing run now fails on any warning, and rst_n has a nominal input delay beside its false path so that `check_setup` stays clean.

**Setup margin on the enable outputs.** With `SETUP_SLACK_MARGIN = 0.2` the routed sequencer kept only 0.17 ns of setup slack against the 2.5 ns clock-to-output of its SDC (2.23 ns at slow); 0.5 gives 0.25 ns. Synthesis merges the identical registers of en_din[1], en_din[2], en_rout and en_rsum into one set-type flip-flop that drives four outputs, and that path is the worst. `MATCH_CELL_FOOTPRINT = 0` in the design's configuration changed nothing, because the platform's configuration sets it afterwards.

**Residue table with three columns.** The convert deck writes the output for the datasheet's residue plot after `set wr_singlescale`, so the file holds `time outp outn`, not a time column for each vector. The datasheet generator reads either form and fails on any other width.

**Bow test of the INL measurement too tight.** A first test asked for the INL peak of a quadratic bow within 16 codes of mid-scale and failed, because the bow is flat at its top and one hit moves the peak far along it. The test checks the INL value at code 512 instead.

**Step run stopped at its first time point.** At ss_cold the model's MDAC step aborted at 1.2e-16 s with "timestep too small" at node vcm, under the HSPICE compatibility mode that sign-off's setup turns on. A looser reltol, gear integration and rshunt did not help, and at reltol 1e-3 one run hung for 15 minutes. `.option cshunt=1e-18` (1 aF from every node to ground) fixed it at every corner with slew and tau unchanged (later raised to 1 fF, below), and every block run now has a 300 s limit. Without the compatibility mode the operating point failed outright at ss_cold.

**A PWL altered from .control gets no breakpoints.** The first step deck altered a constant PWL on the node that opens C2's switches. ngspice then stepped over its edges, and the run either aborted at the window end or never stepped at all. The step deck defines that source itself.

**Comparator threshold read through the wrong source.** Through the comparator bench's 2 kOhm and 250 fF, the comparators' kickback raised the threshold by about 14 mV (214 mV at tt). In the converter both comparators hang on the MDAC outputs, which look like 4.4 kOhm and about 1.1 pF, and there the threshold is 200 mV at tt. The model's comparator deck uses that source and reads the threshold from the voltage at the comparator inputs.

**Supply bench drove the switch gates past the rails.** The supply deck set the hold node to vdd instead of 1, so the static gate expressions put 3.24 V on C2's output switch and -1.44 V on its vcm switch, with 1.8 times the supply ripple on them. The node is now 1; the worst rejection of ten samples at tt moved from 53.5 to 53.46 dB.

**Low OTA gain refused instead of carried.** The first parameter fit stopped with an error when the OTA's gain fell below 60 dB, so a circuit slip that costs gain gave no model figure at all. The fit now carries any gain above 20 dB into the model, whose INL row then judges it.

**Cascode-bias fault lost in a failed sweep.** Under the planted cascode-bias slip the model bench stopped at ss_cold instead of printing its INL, so sign-off counted the row as unmeasured rather than failed. The transfer sweep started at -0.95 V, where the weakened OTA's servo could not converge; it now runs outward from the centre in two halves, so each point starts from its neighbour, and the normal figures are unchanged. The MDAC step then failed at its first time point (timestep too small at vcm), at ss_cold under the fault and, once the deck was changed, at tt without it. The 1 aF shunt that had fixed it before was not enough. Starting the comparators' output latches decided with an `.ic` helped at one corner and broke another, so it was dropped; a shunt of 1 fF on every node lets every corner run, with and without the fault, and makes tau 1 to 2.5 % longer than 1 aF did (slew within 0.5 %).
