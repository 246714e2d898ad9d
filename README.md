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
| `areflip_sequencer` | SystemVerilog | `rtl/areflip_sequencer.sv`, co-simulated in ngspice through d_cosim and Icarus |

`make layout-gds` draws the core with Magic (`layout/mdac.tcl` and the scripts it sources, devices from Magic's own sky130 generators placed by coordinates, no router) into `build/layout/`; nothing drawn is committed except the picture `doc/datasheet_layout.png`, which `make datasheet` renders from the GDS with KLayout. The wires of the levels above the core are still plain capacitors in `spice/wires.spice`.

![MDAC core](doc/datasheet_layout.png)

## Results

Unless a row says otherwise, a figure comes from `signoff run signoff/areflip.toml` on commit 668edbf ("Phase generator bench steps at most 0.2 ns ..."), the run that CI makes, run in place on an eight-core machine (SIGNOFF OPEN; signoff/mdac.toml SIGNOFF PASS); its `spec/table.md` has every row. In that run the MDAC core is the extracted layout (transistors and wiring capacitance from Magic), and the comparators, bias and phase generator are schematic: the View column says which. There is no model yet.

| Row | Limit | Figure | Bench | View |
|---|---|---|---|---|
| Conversion at tt, worst code error | 3 LSB | 1 LSB (codes 32, 377, 569, 908 for 32, 377, 569, 909) | convert | extracted core |
| Conversion at every corner | 3 LSB | 1 LSB at tt, ss_cold and ff_hot (32, 377, 569, 908 at each) | convert | extracted core |
| Conversion with mismatch, five samples, offset not removed | 6 LSB | 3 LSB (sample 1: 30, 375, 567, 906; sample 2 the same) | convert | extracted core |
| Power at tt | 0.8 mW | 0.356 mW (sequencer not included) | convert | extracted core |
| Least enable margin over the frame (own row) | 1 ns | 2.73 ns tt, 5.01 ns ss_cold, 1.64 ns ff_hot | convert | extracted core |
| Output common mode at the hold (printed) |  | -2.3 to -3.7 mV tt, -9.9 to -11.6 mV ss_cold, +8.0 to +9.6 mV ff_hot | convert | extracted core |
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

The planted faults: cmfb_references_crossed (the CMFB's vcm and vbcm inputs crossed, in the core's netlist and in its layout script) moves the start-up error to 850 to 949 mV; no_exchange (the sequencer keeps C1 in feedback in both phases) moves the averaging shift to 3.9 to 4.0 mV; c2_unit_on_c1 (one C2 unit strapped to C1's bottom plate in the layout script) fails LVS of signoff/mdac.toml. Each fails its row, as it must.

### Corners and mismatch

`make corners` (results/corners.txt) converts the four inputs at tt, ss_cold and ff_hot; `make mc` (results/mc.txt) converts them at tt in 30 mismatch samples. Both on the extracted core, with every line they printed.

| Run | Worst code error | Codes for 32, 377, 569, 909 | Enable margin |
|---|---|---|---|
| make corners, tt | 1 LSB | 32, 377, 569, 908 | 2.73 to 2.86 ns |
| make corners, ss_cold | 1 LSB | 32, 377, 569, 908 | 5.01 to 5.15 ns |
| make corners, ff_hot | 1 LSB | 32, 377, 569, 908 | 1.64 to 1.73 ns |
| make crossings, ff at -20 C, 1.9 V | 1 LSB | 32, 377, 569, 908 | 1.35 to 1.39 ns |

In the 30 mismatch samples of `make mc` the worst code error is 8 LSB (sample 27: 24, 370, 562, 901), and 5 of the 120 conversions (samples 26 and 27) are beyond the 6 LSB that `conversion_mismatch` allows its five samples. Every sample's errors are an offset: its fitted gain is within 0.1 % of 1, and the offset has a mean of +0.05 LSB and a spread (standard deviation) of 3.05 LSB, from -7.7 to +5.3 LSB. That is 1.5 times what the plan's offset budget gave; why, and what would halve it, is finding 19 of the Design review (`doc/design_review.rst`), and the spread is listed in `signoff/pending`.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges that CI does not run, and the four conversions at the fastest of them; it writes `results/crossings.txt`. What each crossing showed is in the Design review, section Crossings. Two rows miss there and are listed in `signoff/pending`: the OTA gain at ss, 85 C, 1.7 V with the low resistor corner (69.1 dB against 70.6; the residue there is 0.102 % against 0.15 %), and the strobe at ss, -20 C, 1.7 V with the low passive corner (2.6 times the comparator's decision time against 3).

Rows that are not met, and the parts not built yet (model, agreement bench, logic bench and flow, datasheet), are listed in `signoff/pending`, which CI prints.

## Running

```
make sim CORNER=tt     # converts -0.75, -0.21, +0.09 and +0.62 V at one corner and prints each code
make check             # builds everything, runs signoff on each configuration in signoff/, then the tests
make layout            # draws the core, signs it off (signoff/mdac.toml), then residue, loop and supply on it
make corners           # the four inputs at every corner       -> results/corners.txt
make mc                # the four inputs in SAMPLES=30 samples  -> results/mc.txt
make crossings         # the crossings of the ranges            -> results/crossings.txt
```

An unknown corner stops with a message (`make sim CORNER=nokit`).

The tools are those of the machine's image: ngspice 45 (with d_cosim and KLU), xschem 3.4, Magic, netgen, KLayout, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make, and the sky130A kit under `$PDK_ROOT`. Sign-off needs the `signoff` command: it runs DRC, LVS and extraction of the drawn core and every bench, and judges the rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs and runs `make check`.

## CPU time

Time of the runs of each bench in CI's run of commit f7c60ba (`.ci/run` on a clean clone with an empty HOME, SIGNOFF OPEN for areflip and SIGNOFF PASS for mdac, 12 minutes 33 seconds on eight cores, 92.5 minutes of user CPU), read from its run folders (from the deck's writing to the end of its log), with eight runs sharing the eight cores. Its figures are those of the Results table, value for value.

| Bench | One run | Runs | All its runs |
|---|---|---|---|
| convert | 94 to 126 s (tt 94 to 126 s) | 32 (4 inputs at 3 corners, 4 inputs in 5 samples) | 58 min |
| comparator | 17 to 21 s | 33 | 10.2 min |
| residue | 86 to 109 s | 4 (3 corners and ss at 85 C) | 6.5 min |
| phasegen | 35 to 41 s | 6 | 3.8 min |
| averaging | 48 to 61 s | 3, and 3 more for its planted fault | 2.7 min, and 3.3 min under the fault |
| startup | 67 to 75 s | 3, and 3 more for its planted fault | 3.5 min, and 2.8 min under the fault |
| supply | 1 to 2 s | 30 | 35 s |
| loop | 4 to 5 s | 3, and 3 in signoff/mdac.toml | 13 s and 12 s |
| ota_offset, noise, ota_gain, tgate | under 3 s | 12 | 17 s |

The spec check of signoff/areflip.toml took 668 s and its two planted faults 68 s; signoff/mdac.toml (DRC, LVS, extraction, loop and its layout fault) about 30 s. About 1.6 run-hours in all, so a machine of two cores would need about 50 minutes (an estimate; not run). A convert run alone at tt takes 94 s (93.6 and 93.8 s in two runs of the +0.62 V deck on the idle machine), within the plan's 100 s; one earlier run of the same deck took 139 s while the machine was not idle, so these times move with the machine's load. The truncation tolerance that made the run fit (`xtrtol=4`) is in the deck; a coarser one stepped over the comparators' reset and gave wrong codes (Design failures, "Conversion runs held back by XSPICE").
