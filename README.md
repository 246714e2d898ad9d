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
| `tgate` | xschem | nfet_01v8_lvt 4/0.35 and pfet_01v8_lvt 8/0.35 transmission gate |
| `ota` | xschem | fully differential current-mirror OTA, 72/0.5 input pair, 1:2 PMOS mirrors, NMOS and PMOS output cascodes, sinks partly steered by the CMFB |
| `cmfb` | xschem | switched-capacitor CMFB, 100 fF sense and 66 fF refresh capacitors |
| `comparator` | xschem | StrongARM latch with a signal pair and a reference pair, NOR SR latch |
| `bias` | xschem | cascode bias distribution from the 10 uA bench current, 35 uA in all |
| `phasegen` | xschem | kit standard cells: three-step switch window whose end is an RC (res_high_po_0p35 into a cap_mim_m3_1) and an inverter, one driver pair for each switch function, strobe, CMFB phases, clk_seq |
| `mdac` | SPICE | `spice/mdac.spice`: ota, cmfb and `mdac_array` (C1 to C4 a side, each two 125 fF cap_mim_m3_1 units, and 56 tgates) |
| `areflip` | SPICE | `spice/areflip.spice`: mdac, two comparators, bias, phasegen |
| `areflip_sequencer` | SystemVerilog | `rtl/areflip_sequencer.sv`, co-simulated in ngspice through d_cosim and Icarus |

Wire loads are plain capacitors in `spice/wires.spice`, instantiated by the SPICE levels until those are drawn.

## Results

Every figure below is from the schematic (leaf cells from xschem, levels in SPICE, no layout yet). Unless the row says otherwise it comes from CI's `signoff run signoff/areflip.toml` on commit "Phase generator window end from an RC, ..." (run on a clean clone on 2026-12-22, SIGNOFF OPEN, 44 minutes on eight cores); its `spec/table.md` has every row. Nothing is extracted and there is no model yet.

| Row | Limit | Figure | Bench | View |
|---|---|---|---|---|
| Conversion at tt, worst code error | 3 LSB | 1 LSB (codes 32, 378, 569, 908 for 32, 377, 569, 909) | convert | schematic |
| Conversion at every corner | 3 LSB | 3 LSB at ff_hot (34, 378, 569, 906); 1 LSB at ss_cold (32, 378, 569, 908) | convert | schematic |
| Conversion with mismatch, five samples, offset not removed | 6 LSB | 5 LSB (sample 1: 28, 373, 565, 904) | convert | schematic |
| Power at tt | 0.8 mW | 0.345 mW (sequencer not included) | convert | schematic |
| Output common mode at the hold | | -23 mV tt, -28 mV ss_cold, -21 mV ff_hot | convert | schematic |
| Residue error, ±0.8 V | 0.15 % | 0.057 % tt, 0.031 % ss_cold, 0.117 % ff_hot | residue | schematic |
| Amplify phase margin | 60 degrees | 68.2 tt, 68.3 ss_cold, 68.8 ff_hot | loop | schematic |
| Hold phase margin | 45 degrees | 52.1 tt, 49.6 ss_cold, 53.6 ff_hot | loop | schematic |
| CMFB phase margin | 45 degrees | 84.8 tt, 81.8 ss_cold, 86.1 ff_hot | loop | schematic |
| Supply rejection at 1 MHz, worst of 10 samples | 40 dB | 68.2 dB tt, 64.9 dB ss_cold, 70.0 dB ff_hot | supply | schematic |
| Start-up common-mode error | 25 mV | 9.6 mV tt, 12.7 mV ss_cold, 5.6 mV ff_hot | startup | schematic |
| Input-referred noise (.noise plus kT/C, an estimate) | 0.35 LSB | 0.146 tt, 0.128 ss_cold, 0.171 ff_hot | noise | schematic |
| Capacitor averaging, shift with C2 and C4 2 % larger | 1 mV | 0.18 mV tt, 0.12 mV ss_cold, 0.08 mV ff_hot (3.9 to 4.1 mV under the planted fault no_exchange) | averaging | schematic |
| Switch resistance, ss at 1.7 V | 2 kOhm | 1.78 kOhm at -20 C, 1.46 kOhm at 85 C | tgate | schematic |
| OTA gain over ±0.425 V, ss at 1.7 V | 70 dB | 75.3 dB at -20 C, **68.2 dB at 85 C (missed)** | ota_gain | schematic |
| OTA offset, seeds 1 to 5 | 3.6 mV | 2.73 mV worst | ota_offset | schematic |
| Comparator threshold, mean ± 3 sigma of 10 samples | 140 to 260 mV | 175 to 252 mV tt, 179 to 256 mV ss_cold, 172 to 251 mV ff_hot | comparator | schematic |
| Comparator decision at 1 mV | 20 ns | 1.66 ns tt, 3.32 ns ss_cold, 1.20 ns ff_hot | comparator | schematic |
| Phase generator order, reclosures, enables | 0 | 0 at every corner, enables 0.1 and 3 ns after clk_seq | phasegen | schematic |
| Phase generator window end | 4 to 6 ns | 4.7 to 4.8 ns ff_hot, **6.2 to 6.3 ns tt, 9.3 to 9.4 ns ss_cold (missed)** | phasegen | schematic |

The planted fault cmfb_references_crossed moves the start-up error to 850 to 949 mV, and no_exchange the averaging shift to 3.9 to 4.1 mV, so both fail their rows as they must.

Rows that are not met, and the parts not built yet (layout, model, agreement bench, logic bench and flow, datasheet), are listed in `signoff/pending`.

## Running

```
make sim CORNER=tt     # converts -0.75, -0.21, +0.09 and +0.62 V at one corner and prints each code
make check             # builds everything, runs signoff on each configuration in signoff/, then the tests
```

`make corners` and `make mc` (SAMPLES=30 unless given) repeat the conversion at every corner and with mismatch, and write what they print to `results/corners.txt` and `results/mc.txt`. Neither has been run yet, so there are no results files; CI's `signoff run` converts the four inputs at the three corners and in five mismatch samples. An unknown corner stops with a message (`make sim CORNER=nokit`).

The tools are those of the machine's image: ngspice 45 (with d_cosim and KLU), xschem 3.4, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make, and the sky130A kit under `$PDK_ROOT`. Sign-off is the `signoff` command; its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs and runs `make check`.

## CPU time

Time of the runs of each bench in CI's `signoff run` above, read from the run folders (the deck written to the end of its log), with eight runs sharing the eight cores. Runs that share the cores take up to twice as long as a run alone. The conversion runs set the bench's `minutes` (35).

| Bench | One run at ss_cold | Runs in CI | All its runs |
|---|---|---|---|
| convert | 6.9 min (6.3 to 7.4 min at tt and ss_cold) | 32 (4 inputs at 3 corners, 4 inputs in 5 samples) | 249 min |
| averaging | 5.2 min | 3, and 3 more for its planted fault | 15.5 min, and 15 min under the fault |
| residue | 2.6 min | 3 | 7.6 min |
| startup | 2.4 min | 3, and 3 more for its planted fault | 7.4 min, and 6 min under the fault |
| comparator | 43 s | 33 | 23 min |
| phasegen | 64 s for each enable delay | 6 | 6.2 min |
| loop | 10 s | 3 | 26 s |
| ota_offset | 5 s a sample (tt) | 5 | 27 s |
| noise | 3 s | 3 | 9 s |
| supply | 1 s a sample | 30 | 48 s |
| ota_gain, tgate | under 1 s | 2 each | |

About 5.6 run-hours in all: 44 minutes of CI on eight cores, of which the conversion runs took about 33. On a machine of two cores the same set would take about two hours, which is the limit CI allows; the conversion runs are most of it.
