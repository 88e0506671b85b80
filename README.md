# Inistep

Inistep is an 8-bit cyclic switched-capacitor DAC hard macro for one column of a mobile display source driver, built on IHP SG13G2 with sg13_hv devices for VDD of 3.0 to 3.6 V and -40 to 85 C. It converts one column code into a held voltage between VREFL (0.4 V) and VREFH (1.4 V) in nine cycles of a 10 MHz clock, one reset cycle and eight bit cycles, least significant bit first, so it delivers 1.11 MS/s. Each cycle, C1 samples VREFH or VREFL for one bit and then shares its charge with C2 in the feedback of an OTA. A 5-bit offset trim in the OTA and a 4-bit ratio trim on C2 are set on the tester.

```
            DVDD domain                          VDD domain
 DIN[7:0] -> sequencer -> BIT, RST ----> levelshift x4 -> nonoverlap --> switch controls
 CLK --------^   |        TRK --------->      |            ^  (P1E P1H P1L P2E P2 PR, and complements)
                 +-> DONE                     +-> CLK_HV --+
                                                                    VREFH VREFL VCM
                                 C1 (caparray) and tgate switches  ----+----+----+
                                 C2 + ratio trim (caparray)             |
                              X o----||C2||----+                        |
                                |              |                        |
                    VCM --(+)[ ota ]----------OUT--> trackhold --> VOUT (1 pF column buffer input)
                              ^ OST[4:0]               ^ TRKL, P2 (TRK latched in nonoverlap)
                    RAT[3:0] -> trim caps on C2 (X to OUT when on, X to VCM when off)
```

## Results

The figures below were made by the CI run of commit 852dbbe (`.ci/run` on a fresh clone with an empty HOME), at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, worst-case passives) and fast_hot (ff, 3.6 V, 85 C, best-case passives). The worst corner is given. Each row names its view:
- schematic: every cell from its SPICE netlist, with junction areas and estimated wire loads (`signoff/inistep_schematic.toml`).
- extracted core: the OTA, the switches and the capacitor array from their extracted layouts (capacitance only), and nonoverlap, levelshift and trackhold, which are not drawn yet, from their SPICE netlists (`signoff/inistep.toml`). signoff's own tables call these runs schematic, because part of the core still is.
- extracted cell: the drawn cell alone, in its configuration of kind analog.

| Specification row | Limit | Result | Worst at | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Output error at codes 85 and 170, both trims at code 0 (convert_tt) | 2 LSB or less | 0.599 LSB | tt | conv | schematic |
| Supply current from VDD, bias included | 0.7 mA or less | 0.426 mA | tt | conv | schematic |
| OTA DC gain at mid-scale | 66 dB or more | 73.1 dB | fast_hot | ota | schematic |
| OTA phase margin at feedback factor 1 | 60 degrees or more | 69.8 degrees | fast_hot | ota | schematic |
| OTA phase margin, drawn OTA | 60 degrees or more | 65.0 degrees | fast_hot | ota | extracted cell |
| Settling of C1 through two switches in a 40 ns phase | 0.5 LSB or less | 0 LSB as printed, since 40 ns is about 26 time constants | all | tgate | extracted cell |
| DNL of the array after the ratio trim, 16 mismatch samples | 0.5 LSB or less | 0.062 LSB | tt, sample 15 | caparray | extracted cell |
| Code-0 error after the offset trim | within 1 LSB | 0.134 LSB | slow_cold | trim | extracted core |
| Code-0 error after the offset trim, 8 mismatch samples | within 1 LSB | 0.207 LSB | tt, sample 7 | offset | extracted core |
| Code-85 error after the offset trim, before the ratio trim | within 2 LSB | -0.329 LSB | tt | trim | extracted core |
| Code-170 error after the offset trim, before the ratio trim | within 2 LSB | -0.483 LSB | tt | trim | extracted core |
| Settling at the end of each phase at 10 MHz | 0.5 LSB or less | 0.034 LSB | tt | settle | extracted core |
| Settling at 20 MHz (stretch) | 1 LSB or less | 0.297 LSB | slow_cold | settle20 | extracted core |
| INL and DNL after both trims | 0.5 LSB or less | not built yet | | model | model |
| Model against the extracted core at codes 85 and 170 | 1 LSB or less | not built yet | | agree | |
| Sequencer bench, reset test, slack and routing | | not built yet | | logic, flow | |

The drawn cells, from the same run:

| Cell | Size | Area | Wiring capacitance | DRC, LVS | Farthest N+ from a substrate tie | Spacing beside wide metal |
| --- | --- | --- | --- | --- | --- | --- |
| ota | 37.7 x 109.4 um | 4118 um2 | 528 fF | clean, match | 17.8 um | no violation |
| tgate | 6.4 x 9.3 um | 60 um2 | 7.8 fF | clean, match | 2.6 um | no violation |
| caparray | 91.0 x 68.5 um | 6235 um2 | 344 fF | clean, match | no N+ | no violation |

The three drawn cells with the core's 20 switches take about 11,600 um2, so the core will exceed the plan's 0.012 mm2 target once nonoverlap, the level shifters and the track-and-hold are drawn. Most of the OTA's height is wiring channels between its rows, which is the first place to win area back.

The planted faults were both caught: the OTA's compensation resistor drawn 1 um long fails the phase margin row on the schematic, and an EN line drawn into the ENB bar of the switch fails LVS.

The same run printed these figures, which no row judges:

| Figure | tt | slow_cold | fast_hot | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Untrimmed code-0 error | +0.322 LSB | | | conv | schematic |
| Untrimmed code-0 error | -0.124 LSB | -0.192 LSB | +0.031 LSB | trim | extracted core |
| Output change per offset trim code | 1.149 mV | 1.022 mV | 1.266 mV | trim | extracted core |
| Inferred C1/(C1+C2) at ratio code 0, and the ratio code picked | 0.50015, +1 | 0.50038, +2 | 0.49996, 0 | trim | extracted core |
| Worst miss of the inferred C2 change at ratio codes -6 and +5 against the extracted step table | -0.004% | -0.010% | +0.006% | trim | extracted core |
| Cycle-8 settling residue less that of cycles 1 to 7, 10 MHz | 0.07 mV | 0.09 mV | 0.10 mV | settle | extracted core |
| OTA input offset at trim code 0, set by the fixed trim source | -4.38 mV | -4.04 mV | -4.70 mV | ota | schematic |
| OTA unity-gain frequency | 70.7 MHz | 80.1 MHz | 66.6 MHz | ota | schematic |
| OTA unity-gain frequency, drawn OTA | 67.5 MHz | 76.6 MHz | 63.4 MHz | ota | extracted cell |
| Time constant of C1 through two switches | 1.36 ns | 1.53 ns | 1.20 ns | tgate | extracted cell |
| Smallest latch margin to the phase edges (1 ns or more) | 2.54 ns | | | conv | schematic |

Over the 8 mismatch samples of the offset bench, the untrimmed code-0 error on the extracted core ran from -0.95 to +0.68 LSB, with a mean of -0.15 LSB and a sigma of 0.51 LSB (2.0 mV). Four sigma and the spread over the corners need about -2.2 to +2.1 LSB of trim, while the 32 offset codes reach -4.2 to +3.9 LSB even at the smallest step (slow_cold).

The ratio trim is centred on the extracted core. The array's couplings from C1A to X and from C1B to OUT (7.5 fF together) weigh like C2 in the charge share, so the replica on C1 carries that much more than the 0.8% unit, and the array bench and the step table count them with C2. On the schematic, which has no such couplings, C1 is therefore about 0.7% larger than C2, and code 170 reads 0.49 LSB above code 85 in conv. After the offset trim, codes 85 and 170 of the extracted core read 0.07 to 0.48 LSB low, because the span is about 0.2% short. That is a gain error, which moves each code in proportion to its value, so it changes the DNL very little.

The block benches were also run at the crossings of the operating ranges outside CI (`make crossings`); their figures are in [the crossings record](doc/crossings.md).

![Conversion at tt](doc/conversion.png)

### CPU time

The whole `.ci/run` took 24 min 47 s on 8 cores and 135 CPU-minutes (134.4 user, 0.9 system), within the 160 allowed. Almost all of it is whole-core transients. The extracted core simulates at about 45 to 65 CPU-seconds a microsecond, against about 40 on the schematic.

| Bench | Runs | Core time a run | CPU time a run |
| --- | --- | --- | --- |
| conv (schematic) | 1 | 4.7 us, 5 conversions | 220 s |
| trim | 3 corners | 16 conversions in three transients, 15 us | 920 to 970 s |
| offset | 8 samples | 4 conversions in two transients, 4 us | 240 to 265 s |
| settle | 3 corners | 11.1 us | 470 to 530 s |
| settle20 | 3 corners | 9.3 us | 470 to 500 s |
| ota, tgate, caparray | 3 corners or 16 samples | AC and short transients | under 10 s |

The CPU time of a run is the span of its own files, since each run is one ngspice process on one thread.

The figures that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending` with their reasons.

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog, KLayout's Python module in `PYTHON_EXE`, `signoff`) and the IHP SG13G2 kit under `PDK_ROOT`. The first command builds the sequencer, sets up the Python packages in `build/venv`, converts codes 255, 85, 0, 170 and 0 at the typical corner on the schematic (about 2.5 minutes), prints the figures, and writes `build/conversion.png`:

```
make demo
```

The second command runs the tests of the measurement code, the rule script, the array bench and the trim arithmetic:

```
make test
```

Other targets:

| Target | What it does |
| --- | --- |
| `make layout` | draws the OTA, the switch and the array into `build/gds/` |
| `make rules` | measures the latch-up tie distance (LU.b) and the wide-metal spacing on each drawn cell, and fails on a violation |
| `make steps` | extracts the array, writes its ratio-trim step table to `build/steps/` and copies it to `trim/ratio_steps.csv` |
| `make pictures` | draws `doc/ota.png`, `doc/tgate.png` and `doc/caparray.png` from the GDS |
| `make crossings` | runs the block benches at the crossings of the operating ranges (about 10 minutes on 4 cores) and writes `build/crossings/table.md` |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. There are five configurations:

| Configuration | Kind | Judges |
| --- | --- | --- |
| `signoff/inistep_schematic.toml` | models | convert_tt, the supply current and the OTA's gain and phase margin, on the schematic |
| `signoff/inistep.toml` | models | the trimmed errors and settling on the core with the drawn cells extracted, then the model and the sequencer |
| `signoff/ota.toml` | analog | DRC, LVS, extraction and the phase margin of the extracted OTA |
| `signoff/tgate.toml` | analog | DRC, LVS, extraction, the settling of C1 through two extracted switches, and the planted layout fault |
| `signoff/caparray.toml` | analog | DRC, LVS, extraction, the trimmed DNL of the extracted array under mismatch, and the committed step table |

To run one bench at one corner while you work, use for example `signoff sim signoff/inistep.toml settle --corner slow_cold`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and `cdac`, the core that wires them |
| `layout/` | one drawing script a drawn cell, the drawing helpers, the rule script and the picture script |
| `benches/` | ngspice decks, the command benches and their measurement code |
| `rtl/` | the sequencer in SystemVerilog |
| `trim/` | the trim computation and the step table of the extracted array, with its generator |
| `signoff/` | the five configurations, the locked limits and the pending list |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures, the crossings and the plots |
