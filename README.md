# Areflip

Areflip is a 10-bit, 200 kS/s cyclic ADC for one column of a CMOS image sensor, on SKY130 (sky130A, 1.8 V devices). It converts a differential input of ±0.8 V (1 LSB = 1.5625 mV) from a 10 MHz clock, on 1.7 to 1.9 V from -20 to 85 C. One fully differential OTA is reused for every bit. Its linearity does not rest on capacitor matching: each bit is amplified twice with the feedback capacitor exchanged (C1 in phase a1, C2 in phase a2), and the two residues are sampled on the two capacitors of a second pair, whose shared charge is their average and the next cycle's input. The pairs swap roles every cycle.

A frame is 50 clock periods: 30 of tracking on pair A, one hold, nine bit cycles of two amplify phases, and one period that publishes the code. Two dynamic comparators at ±Vref/4 give 1.5-bit digits, and the sequencer sums them as R = 2R + D and publishes (R >> 1) + 512.

## Block diagram

```
 vinp/vinn ─► tgate ─► pair A (C1, C2) ◄─┐          ┌─► pair B (C3, C4)
 vrefp/vcm/vrefn ──► DAC side of each cap │          │
                                        ┌─┴──────────┴─┐
 ibias ─► bias ───────────────────────► │ ota + cmfb   │──► outp/outn ─► comparator x2 (±Vref/4)
                                        └──────────────┘                        │ hi, lo
 clk ─► phasegen ─► gate drives of every tgate ◄── enables ── sequencer (SV) ◄──┘
           └──────► clk_seq (clk delayed) ────────────────────► sequencer ─► code[9:0], valid
```

| Cell | View | Contents |
|---|---|---|
| `tgate` | xschem, drawn in `layout/tgate.tcl` | nfet_01v8_lvt 4/0.35 and pfet_01v8_lvt 8/0.35 transmission gate |
| `ota` | xschem, drawn in `layout/ota.tcl` | fully differential current-mirror OTA: 72/0.5 input pair, 3:4 PMOS mirrors with 40 uA branches and diode cascodes, NMOS and PMOS output cascodes, sinks partly steered by the CMFB |
| `cmfb` | xschem, drawn in `layout/cmfb.tcl` | switched-capacitor CMFB, 100 fF sense and 66 fF refresh capacitors |
| `mdac_array` | SPICE, drawn in `layout/mdac_array.tcl` | C1 to C4 a side, each two 125 fF cap_mim_m3_1 units in a common-centroid array with dummies, and 56 tgates beside their plates |
| `mdac` | SPICE `spice/mdac.spice`, drawn in `layout/mdac.tcl` | the core: ota, cmfb and mdac_array; its OTA drive (drvp, drvn) and outputs are separate ports that the level above joins, so a bench can break the loop on the drawn cell |
| `comparator` | xschem | StrongARM latch with a signal pair and a reference pair, NOR SR latch |
| `bias` | xschem | cascode bias distribution from the 10 uA bench current |
| `phasegen` | xschem | kit standard cells: three-step switch window whose end is clk_seq through an RC (res_high_po_0p35 into a cap_mim_m3_1) into an inv_2, one driver pair for each switch function, a strobe ended by a NOR latch at the window end after the falling edge, CMFB phases, clk_seq |
| `areflip` | SPICE | `spice/areflip.spice`: mdac, two comparators, bias, phasegen |
| `areflip_sequencer` | SystemVerilog | `rtl/areflip_sequencer.sv`, co-simulated in ngspice through d_cosim and Icarus, and hardened by the stock OpenROAD flow on sky130hd (`flow/`) |
| `areflip_model` | SystemVerilog | `model/areflip_model.sv`: real-number model of the MDAC and both comparators, driven by the sequencer's own enables |

`make layout-gds` draws the core with Magic (`layout/mdac.tcl` and the scripts it sources, devices from Magic's own sky130 generators placed by coordinates, no router) into `build/layout/`; nothing drawn is committed except the picture `doc/datasheet_layout.png`, which `make datasheet` renders from the GDS with KLayout. The wires of the levels above the core are still plain capacitors in `spice/wires.spice`.

![MDAC core](doc/datasheet_layout.png)

## Model

The real-number model replaces the MDAC and the comparators, and the sequencer's RTL drives it through the same enables as on the transistors. At each rising clock edge every switch opens and each capacitor keeps its charge: a capacitor whose top plate is at vcm takes the charge of what its bottom plate sees (the input, the output or a DAC level). Five nanoseconds later the new enables are applied, and the charge of the capacitors now on the summing node, of the node's own capacitance and of its coupling to the output is shared again. The output follows from the OTA's static transfer (the summing-node voltage that holds a given output), slews and then settles with a single time constant from 12 ns after the edge, and the comparators read it at the falling edge of the hold and of every a2 phase. A noisy run adds kT/C to every sampled charge and the OTA's output noise to every sampled residue, from a fixed seed.

The coupling from the summing node to the output is a capacitor of its own, because its charge moves with the output in every phase and adds to the feedback capacitor; lumped into the summing node's capacitance it would vanish. With 1.25 fF of it the model reads -0.75 V as code 33 and its INL is 0.85 LSB; the same capacitance lumped reads 32 and 0.11 LSB (runs by hand of the model with the tt parameters from the sign-off run below, in `build/hand`; the drawn core has 0.012 to 0.014 fF).

Every parameter comes from block runs on the extracted core at the corner (`benches/model_blocks.tcl`, through sign-off's header and netlist): C1 to C4 from a lone MIM unit at the corner and the extracted plate-to-plate capacitance, the summing node's island capacitance from an AC current into it, the coupling from the extracted netlist, the OTA's transfer from a DC sweep of the MDAC in the amplify configuration, slew and time constant from an MDAC step of 0.8 V, the comparator thresholds from a sweep through the MDAC's output impedance, and the OTA's output noise from `.noise`. They are written to `model_params.txt` in the run's folder, with a few derived figures in its comments.

The parameters of the sign-off run below, from its `model_params.txt` at each corner:

| Parameter (extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| C1 to C4 | 261.6 fF | 297.0 fF | 228.8 fF |
| Summing-node island besides C1 and C2 | 418 fF | 403 fF | 415 fF |
| Coupling from the island to the output, pair A and B | 0.0142 and 0.0123 fF | the same | the same |
| OTA gain at 0 V, least over ±0.8 V | 80.7 dB, 79.3 dB | 82.7 dB, 80.2 dB | 76.8 dB, 75.7 dB |
| Amplify feedback factor, finite-gain error at 0.8 V | 0.278, 0.036 % | 0.298, 0.028 % | 0.262, 0.058 % |
| Differential slew, settling time constant | 42.8 V/us, 4.27 ns | 40.5 V/us, 4.37 ns | 48.4 V/us, 3.74 ns |
| Comparator thresholds | ±200.0 mV | ±201.5 mV | ±199.7 mV |
| OTA output noise | 0.369 mV rms | 0.328 mV rms | 0.429 mV rms |

`make model CORNER=tt` runs the block runs and then the histogram test in Icarus (`benches/model_tb.sv`): a ramp of 33,792 conversions over 1,026 LSB (33 hits a code) with C2 and C4 0.5 % larger than C1 and C3, the same ramp with averaging off (the testbench keeps C1 or C3 in feedback in both phases of each cycle), and a coherent sine of 4,096 conversions with 67 cycles at -0.2 dBFS with noise. `benches/linearity.tcl` turns the codes into DNL and INL (end-point) and an FFT.

## Results

Unless a row says otherwise, a figure comes from `signoff run signoff/areflip.toml` on commit 71d825d ("Model block runs that survive a weak OTA ..."), the run that CI makes, run in place on an eight-core machine by `make check` (SIGNOFF PASS for areflip and for mdac, 27 minutes); its `spec/table.md` has every row. In that run the MDAC core is the extracted layout (transistors and wiring capacitance from Magic), and the comparators, bias and phase generator are schematic: the View column says which. The model's parameters come from block runs on that extracted core at each corner.

| Row | Limit | Figure | Bench | View |
|---|---|---|---|---|
| Conversion at tt, worst code error | 3 LSB | 1 LSB (codes 32, 377, 569, 908 for 32, 377, 569, 909) | convert | extracted core |
| Conversion at every corner | 3 LSB | 1 LSB at tt, ss_cold and ff_hot (32, 377, 569, 908 at each) | convert | extracted core |
| Conversion with mismatch, offset not removed | 6 LSB | met in the five seeds of the sign-off run (3 LSB); missed in the 30 samples of `make mc` (worst 8 LSB, samples 26 and 27 beyond 6 LSB) | convert | extracted core |
| Power at tt | 0.8 mW | 0.356 mW (sequencer not included) | convert | extracted core |
| Least enable margin over the frame, with the routed sequencer's clock-to-output (own row) | 1 ns | 4.59 ns tt, 5.91 ns ss_cold, 3.42 ns ff_hot | convert | extracted core |
| INL with C2 and C4 0.5 % large | 1.2 LSB | 0.121 tt, 0.100 ss_cold, 0.159 ff_hot | model | model |
| INL with averaging off (printed) |  | 0.706 tt, 0.725 ss_cold, 0.659 ff_hot | model | model |
| DNL (stretch) | 0.5 LSB | 0.089 tt, 0.059 ss_cold, 0.120 ff_hot | model | model |
| SNDR, noisy sine at -0.2 dBFS (stretch) | 57 dB | 60.8 dB tt, 61.1 dB ss_cold, 60.5 dB ff_hot | model | model |
| Model against transistors, largest code difference | 1 LSB | 0 at tt and ff_hot, 1 at ss_cold (+0.62 V: 908 on the transistors, 909 on the model) | agreement | model against extracted core |
| Residue error, every amplify phase of both pairs | 0.15 % | 0.054 % tt, 0.050 % ss_cold, 0.070 % ff_hot | residue | extracted core |
| Residue error at ss, 85 C, 1.7 V (own row) | 0.15 % | 0.079 % | residue | extracted core |
| Amplify phase margin | 60 degrees | 72.4 tt, 73.0 ss_cold, 71.9 ff_hot (the same in signoff/mdac.toml, on the drawn cell alone) | loop | extracted core |
| Hold phase margin | 45 degrees | 57.5 tt, 56.2 ss_cold, 57.3 ff_hot | loop | extracted core |
| CMFB phase margin | 45 degrees | 85.1 tt, 82.6 ss_cold, 85.7 ff_hot | loop | extracted core |
| Supply rejection at 1 MHz, worst of 10 samples | 40 dB | 53.5 dB tt, 54.2 dB ss_cold, 52.5 dB ff_hot | supply | extracted core |
| Start-up common-mode error | 25 mV | 0.08 mV tt, 5.8 mV ss_cold, 6.6 mV ff_hot (mean over the last period; the error is -5.8 mV at ss_cold and +6.6 mV at ff_hot, and passes near zero at tt) | startup | extracted core |
| Input-referred noise (.noise plus kT/C, an estimate) | 0.35 LSB | 0.135 tt, 0.119 ss_cold, 0.158 ff_hot | noise | extracted core |
| Summing node to output coupling, worst side and pair (own row) | 0.05 fF | 0.0176 fF | coupling | extracted netlist |
| Capacitor averaging, shift with C2 and C4 2 % larger (own row) | 1 mV | 0.072 mV tt, 0.110 mV ss_cold, 0.134 mV ff_hot | averaging | schematic MDAC parts |
| Sequencer's testbench around the model, failed checks | 0 | 0 (2,050 ramp conversions against the ideal codes, phase order, pair roles, exchange, ping-pong order, DAC levels, valid) | logic | RTL and model |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | logic | RTL |
| Router violations | 0 | 0 | flow | routed sky130hd |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns | setup 0.248 ns (slow), hold 0.203 ns (fast) | flow | routed sky130hd |
| Switch resistance, ss at 1.7 V (own row) | 2 kOhm | 1.78 kOhm at -20 C, 1.46 kOhm at 85 C | tgate | schematic |
| OTA gain over ±0.428 V, ss at 1.7 V (own row) | 70.6 dB | 77.2 dB at -20 C, 71.2 dB at 85 C | ota_gain | schematic |
| OTA offset, seeds 1 to 5 (own row) | 3.6 mV | 1.77 mV worst | ota_offset | schematic |
| Comparator threshold, mean ± 3 sigma of 10 samples | 140 to 260 mV | 175 to 252 mV tt, 179 to 256 mV ss_cold, 172 to 251 mV ff_hot | comparator | schematic |
| Comparator decision at 1 mV | 20 ns | 1.66 ns tt, 3.32 ns ss_cold, 1.20 ns ff_hot | comparator | schematic |
| Phase generator order, reclosures, enables (own rows) | 0 | 0 at every corner, enables 0.1 and 3 ns after clk_seq | phasegen | schematic |
| Phase generator enable margin, enables 3 ns after clk_seq (own row) | 1 ns | 3.22 ns tt, 5.55 ns ss_cold, 1.81 ns ff_hot | phasegen | schematic |
| Phase generator window end (own row) | 12 ns | 8.17 ns tt, 11.18 ns ss_cold, 6.42 ns ff_hot | phasegen | schematic |
| Strobe end before the next edge, fall time (own rows) | 30 ns, 0.5 ns | 40.3 and 0.21 ns tt, 35.6 and 0.25 ns ss_cold, 42.7 and 0.19 ns ff_hot | phasegen | schematic |
| Strobe width, three times the decision time (own rows) | 5, 10, 3.6 ns | 8.85 ns tt, 13.04 ns ss_cold, 6.68 ns ff_hot | phasegen | schematic |

The agreement row runs its own transistor conversion and its own block runs for every corner and input, as the model bench does. Its one difference is at +0.62 V, which ideally lies 0.05 LSB above a code edge. The last decision of that conversion sees a residue within a few millivolts of the -Vref/4 threshold (-200.2 mV against -200.0 mV in the tt model run), so a 0.1 LSB difference between the two views in gain, offset or charge injection, which the model does not carry, flips the code. The other eleven conversions agree exactly.

The sequencer's clock-to-output from the routed netlist (en_ outputs, 5 % derate) is 1.43 to 2.15 ns at the slow Liberty corner (1.60 V, 100 C), 0.77 to 1.10 ns at typical and 0.51 to 0.72 ns at fast (1.95 V, -40 C). The convert deck's logic delay takes the slowest figure at 1.7 V and the typical at 1.8 V; at 1.9 V it is held at 1.05 ns, because d_cosim's own output delay of 1 ns cannot be shortened, which only narrows the enable margin. The SDC holds that clock-to-output within 2.5 ns, the figure the phase generator's rows were sized with.

The planted faults each fail their row: cascode_bias_slip (the NMOS cascode bias resistor drawn 4.4 um long instead of 44 um, in the bias schematic) takes the OTA's gain in the model's block runs from 81 to 52 dB and the INL to 2.64 LSB tt, 2.45 LSB ss_cold and 2.79 LSB ff_hot; cmfb_references_crossed (the CMFB's vcm and vbcm inputs crossed, in the core's netlist and in its layout script) moves the start-up error to 849 to 949 mV; no_exchange (the sequencer keeps C1 in feedback in both phases) moves the averaging shift to 3.9 to 4.0 mV, and the same patch fails the sequencer's testbench (no_exchange_logic); c2_unit_on_c1 (one C2 unit strapped to C1's bottom plate in the layout script) fails LVS of signoff/mdac.toml.

### Corners and mismatch

`make corners` (results/corners.txt) converts the four inputs at tt, ss_cold and ff_hot; `make mc` (results/mc.txt) converts them at tt in 30 mismatch samples. Both on the extracted core, with every line they printed. Both were run before the convert deck took the flow's clock-to-output, with 3 ns at every corner, so their enable margins are the narrower ones of that delay; the codes of the sign-off run above are the same.

| Run | Worst code error | Codes for 32, 377, 569, 909 | Enable margin |
|---|---|---|---|
| make corners, tt | 1 LSB | 32, 377, 569, 908 | 2.73 to 2.86 ns |
| make corners, ss_cold | 1 LSB | 32, 377, 569, 908 | 5.01 to 5.15 ns |
| make corners, ff_hot | 1 LSB | 32, 377, 569, 908 | 1.64 to 1.73 ns |
| make crossings, ff at -20 C, 1.9 V | 1 LSB | 32, 377, 569, 908 | 1.35 to 1.39 ns |

In the 30 mismatch samples of `make mc` the worst code error is 8 LSB (sample 27: 24, 370, 562, 901), and 5 of the 120 conversions (samples 26 and 27) are beyond the specification's 6 LSB. Every sample's errors are an offset: its fitted gain is within 0.1 % of 1, and the offset has a mean of +0.05 LSB and a spread (standard deviation) of 3.05 LSB, from -7.7 to +5.3 LSB. That is 1.5 times what the plan's offset budget gave; why, and what would halve it, is finding 19 of the Design review (`doc/design_review.rst`), and the spread is listed in `signoff/pending`.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges that CI does not run, and the four conversions at the fastest of them; it writes `results/crossings.txt`. What each crossing showed is in the Design review, section Crossings. Two rows miss there and are listed in `signoff/pending`: the OTA gain at ss, 85 C, 1.7 V with the low resistor corner (69.1 dB against 70.6; the residue there is 0.102 % against 0.15 %), and the strobe at ss, -20 C, 1.7 V with the low passive corner (2.6 times the comparator's decision time against 3).

Rows that are not met are listed in `signoff/pending`, which CI prints: the two crossings above and the spread of the 30 mismatch samples. So are the two parts of the specification not built yet: the column of sixteen converters on a resistive supply grid and the calibration of the OTA's finite-gain error. Every row of the specification is built, and every row but the mismatch row is met.

## Running

```
make sim CORNER=tt     # converts -0.75, -0.21, +0.09 and +0.62 V at one corner and prints each code
make check             # builds everything, runs signoff on each configuration in signoff/, then the tests
make layout            # draws the core, signs it off (signoff/mdac.toml), then residue, loop and supply on it
make corners           # the four inputs at every corner       -> results/corners.txt
make mc                # the four inputs in SAMPLES=30 samples  -> results/mc.txt
make crossings         # the crossings of the ranges            -> results/crossings.txt
make model CORNER=tt   # block runs on the extracted core, then the model's histogram and sine tests
make logic             # the sequencer's testbench around the model, its reset test and the OpenROAD flow
make datasheet         # doc/datasheet.md and its plots from the last sign-off run in build/signoff
```

An unknown corner stops with a message (`make sim CORNER=nokit`).

The tools are those of the machine's image: ngspice 45 (with d_cosim and KLU), xschem 3.4, Magic, netgen, KLayout (with its Python modules, for the layout picture), Icarus Verilog 13, Yosys with its built-in slang front end, OpenROAD and the stock OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd), Tcl 8.6 with tcltest and tcllib, GNU make, and the sky130A kit under `$PDK_ROOT`. The datasheet's plots need gnuplot (Debian's gnuplot-nox). Sign-off needs the `signoff` command: it runs DRC, LVS and extraction of the drawn core and every bench, and judges the rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs (tcl, make, patch, gnuplot-nox and tcllib where missing), runs `make check` and then `make datasheet`.

## CPU time

Time of the runs of each bench in the sign-off run of commit 71d825d (`make check` in place on eight cores, SIGNOFF PASS for areflip and mdac, 27 minutes), read from its run folders (from the deck's or command's start to the end of its log), with up to eight runs sharing the cores. Its figures are those of the Results table.

| Bench | One run | Runs | All its runs |
|---|---|---|---|
| convert | 96 to 161 s | 32 (4 inputs at 3 corners, 4 inputs in 5 samples) | 65 min |
| agreement | 116 to 148 s (a conversion and the block runs) | 12 (4 inputs at 3 corners) | 26 min |
| model | 173 to 185 s (block runs 23 to 27 s of it) | 3, and 3 more for its planted fault | 9.0 min, and 9.8 min under the fault |
| comparator | 17 to 19 s | 33 | 9.7 min |
| residue | 83 to 86 s | 4 (3 corners and ss at 85 C) | 5.6 min |
| phasegen | 38 to 47 s | 6 | 4.2 min |
| averaging | 53 to 59 s | 3, and 3 more for its planted fault | 2.8 min, and 3.5 min under the fault |
| startup | 48 to 53 s | 3, and 3 more for its planted fault | 2.5 min, and 3.2 min under the fault |
| flow | 122 s (synthesis to routing and the timing at three corners, one core) | 1 | 2.0 min |
| logic | 8 s | 1 | 8 s |
| supply | 1 s | 30 | 35 s |
| loop | 4 to 5 s | 3, and 3 in signoff/mdac.toml | 12 s and 12 s |
| ota_offset, noise, ota_gain, tgate, coupling | under 3 s | 13 | 17 s |

The spec check of signoff/areflip.toml took 997 s and its planted faults 406 s; signoff/mdac.toml (DRC, LVS, extraction, loop and its layout fault) about 40 s. About 2.4 run-hours in all, so a machine of two cores would need about 75 minutes (an estimate; not run). The model's histogram test takes most of its run: the two ramps of 33,792 conversions take 61 and 78 s in Icarus at tt, the sine and the measurements 11 s. A convert run alone at tt took 94 s on the idle machine (93.6 and 93.8 s, two runs of the +0.62 V deck of commit 668edbf), within the plan's 100 s; the times above are with the cores shared. The truncation tolerance that made the run fit (`xtrtol=4`) is in the deck; a coarser one stepped over the comparators' reset and gave wrong codes (Design failures, "Conversion runs held back by XSPICE").
