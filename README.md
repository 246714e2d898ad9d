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

RESULTS_TABLE

Rows that are not met, and the parts not built yet (layout, model, agreement bench, logic bench and flow, datasheet), are listed in `signoff/pending`.

## Running

```
make sim CORNER=tt     # converts -0.75, -0.21, +0.09 and +0.62 V at one corner and prints each code
make check             # builds everything, runs signoff on each configuration in signoff/, then the tests
```

`make corners` and `make mc` (SAMPLES=30 unless given) repeat the conversion at every corner and with mismatch, and write what they print to `results/corners.txt` and `results/mc.txt`. An unknown corner stops with a message (`make sim CORNER=nokit`).

The tools are those of the machine's image: ngspice 45 (with d_cosim and KLU), xschem 3.4, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make, and the sky130A kit under `$PDK_ROOT`. Sign-off is the `signoff` command; its last line is the verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages it needs and runs `make check`.

## CPU time

CPU_TABLE
