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
| `phasegen` | xschem | kit standard cells: three-step switch window, one driver pair for each switch function, strobe, CMFB phases, clk_seq |
| `mdac` | SPICE | `spice/mdac.spice`: ota, cmfb and `mdac_array` (C1 to C4 a side, each two 125 fF cap_mim_m3_1 units, and 56 tgates) |
| `areflip` | SPICE | `spice/areflip.spice`: mdac, two comparators, bias, phasegen |
| `areflip_sequencer` | SystemVerilog | `rtl/areflip_sequencer.sv`, co-simulated in ngspice through d_cosim and Icarus |

Wire loads are plain capacitors in `spice/wires.spice`, instantiated by the SPICE levels until those are drawn.

## Results

Every figure below is from the schematic (leaf cells from xschem, levels in SPICE, no layout yet) and names the run that made it. `signoff sim` runs are single benches at single corners. Nothing is extracted and there is no model yet.

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| Conversion at tt, worst code error | 3 LSB | 1 LSB (codes 32, 378, 569, 908 for 32, 377, 569, 909) | `signoff sim signoff/areflip.toml convert --corner tt --samples 0 --at vin=-0.75,-0.21,0.09,0.62` | schematic |
| Conversion at ss_cold, -0.75 V | 3 LSB | 0 LSB (code 32) | `... convert --corner ss_cold --samples 0 --at vin=-0.75` | schematic |
| Power at tt | 0.8 mW | 0.344 mW (sequencer not included) | the tt conversion runs | schematic |
| Output common mode at the hold | | -24 mV at tt, -28 mV at ss_cold | the conversion runs | schematic |
| Residue error, ±0.8 V | 0.15 % | 0.056 % tt, 0.029 % ss_cold, 0.104 % ff_hot | `... residue --corner C` | schematic |
| Amplify phase margin | 60 degrees | 68.2 tt, 68.3 ss_cold, 68.8 ff_hot | `... loop --corner C` | schematic |
| Hold phase margin | 45 degrees | 52.1 tt, 49.6 ss_cold, 53.6 ff_hot | `... loop --corner C` | schematic |
| CMFB phase margin | 45 degrees | 84.8 tt, 81.8 ss_cold, 86.1 ff_hot | `... loop --corner C` | schematic |
| Supply rejection at 1 MHz, worst of 10 samples | 40 dB | 68.2 dB tt, 64.9 dB ss_cold, 70.0 dB ff_hot | `... supply --corner C` | schematic |
| Start-up common-mode error | 25 mV | 9.4 mV tt, 12.5 mV ss_cold, 5.4 mV ff_hot | `... startup --corner C` | schematic |
| Input-referred noise (.noise plus kT/C, an estimate) | 0.35 LSB | 0.146 tt, 0.128 ss_cold, 0.171 ff_hot | `... noise --corner C` | schematic |
| Capacitor averaging, shift with C2 and C4 2 % larger | 1 mV | 0.07 mV tt | `... averaging --corner tt` | schematic |
| Switch resistance, ss at 1.7 V | 2 kOhm | 1.78 kOhm at -20 C, 1.46 kOhm at 85 C | `... tgate --corner ss_cold --at temp=-20,85` | schematic |
| OTA gain over ±0.425 V, ss at 1.7 V | 70 dB | 75.3 dB at -20 C, **68.2 dB at 85 C (missed)** | `... ota_gain --corner ss_cold --at temp=-20,85` | schematic |
| OTA offset, seeds 1 to 5 | 3.6 mV | 2.73 mV worst | `... ota_offset --corner tt --samples 5` | schematic |
| Comparator threshold, mean ± 3 sigma of 10 samples | 140 to 260 mV | 178.9 to 255.6 mV at ss_cold | `... comparator --corner ss_cold` | schematic |
| Comparator decision at 1 mV | 20 ns | 3.5 ns at ss_cold | `... comparator --corner ss_cold` | schematic |
| Phase generator window end | 4 to 6 ns | 4.8 ns ff_hot, 6.0 ns tt, **8.4 ns ss_cold (missed)** | `... phasegen --corner C` | schematic |

The conversion at ss_cold and ff_hot for every input, and the five mismatch samples, come from CI's `signoff run`; its `spec/table.md` has every row.

Rows that are not met, and the parts not built yet (layout, model, agreement bench, logic bench and flow, datasheet), are listed in `signoff/pending`.

## Running

```
make sim CORNER=tt     # converts -0.75, -0.21, +0.09 and +0.62 V at one corner and prints each code
make check             # builds everything, runs signoff on each configuration in signoff/, then the tests
```

`make corners` and `make mc` (SAMPLES=30 unless given) repeat the conversion at every corner and with mismatch, and write what they print to `results/corners.txt` and `results/mc.txt`. An unknown corner stops with a message (`make sim CORNER=nokit`).

The tools are those of the machine's image: ngspice 45 (with d_cosim and KLU), xschem 3.4, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make, and the sky130A kit under `$PDK_ROOT`. Sign-off is the `signoff` command; its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs and runs `make check`.

## CPU time

CPU time of one run of each bench at ss_cold, measured with `signoff sim ... --corner ss_cold -j 1` on this machine while other runs shared it. The conversion run sets the bench's `minutes` (35).

| Bench | CPU time | Runs in CI |
|---|---|---|
| convert | 15.7 min | 32 (4 inputs at 3 corners, 4 inputs in 5 samples) |
| averaging | about 14 min at tt (two converters in one deck) | 3, and 3 more for its planted fault |
| residue | 4.1 min | 3 |
| phasegen | 4.4 min for both enable delays | 3 |
| startup | 3.4 min | 3, and 3 more for its planted fault |
| comparator | 69 s | 33 |
| loop | 11 s | 3 |
| ota_offset | 5 s a sample | 5 |
| noise | 4 s | 3 |
| ota_gain | 3 s for both temperatures | 1 |
| supply | 2.4 s a sample | 30 |
| tgate | 2 s for both temperatures | 1 |

The conversion runs take about 8.5 CPU hours, so CI takes about an hour on eight cores against the 30 minutes planned. The conversion bench is slow because the phase generator and the switches are simulated as transistors at every edge; the phase generator was redesigned once for this (doc/failures.md).
