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

The figures below were made by the CI run of commit a33e508 (`.ci/run` on a fresh clone with an empty HOME), which ended with SIGNOFF PASS on all nine configurations. Each row gives the worst figure over the corners tt, slow_cold and fast_hot, or over the mismatch samples. The [datasheet](doc/datasheet.md) gives every corner, the views in full, and the figures that no row judges.

| Specification row | Limit | Result | Worst at | Bench | View |
| --- | --- | --- | --- | --- | --- |
| INL after both trims | 0.5 LSB or less | 0.056 LSB | tt | model | model |
| DNL after both trims | 0.5 LSB or less | 0.067 LSB | tt | model | model |
| INL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.063 LSB | tt, sample 2 | model | model |
| DNL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.078 LSB | tt, sample 14 | model | model |
| DNL before the ratio trim, 16 mismatch samples (stretch) | 0.5 LSB or less | 0.180 LSB | tt, sample 1 | model | model |
| Model against transistors at codes 85 and 170 (judged at 127, 128 and 255 too) | 1 LSB or less | 0.024 LSB | slow_cold, code 127 | agree | extracted core |
| Code-0 error after the offset trim | within 1 LSB | 0.118 LSB | fast_hot | trim | extracted core |
| Code-0 error after the offset trim, 8 mismatch samples | within 1 LSB | 0.148 LSB | tt, sample 1 | offset | extracted core |
| Code-85 error after the offset trim, before the ratio trim | within 2 LSB | 0.172 LSB | fast_hot | trim | extracted core |
| Code-170 error after the offset trim, before the ratio trim | within 2 LSB | 0.149 LSB | fast_hot | trim | extracted core |
| Settling at the end of each phase at 10 MHz | 0.5 LSB or less | 0.032 LSB | fast_hot | settle | extracted core |
| Settling at 20 MHz (stretch) | 1 LSB or less | 0.363 LSB | fast_hot | settle20 | extracted core |
| Output error at codes 85 and 170, both trims 0 (convert_tt) | 2 LSB or less | 0.590 LSB | tt | conv | schematic |
| Supply current from VDD, bias included | 0.7 mA or less | 0.425 mA | tt | conv | schematic |
| OTA DC gain | 66 dB or more | 72.9 dB | fast_hot | ota | schematic |
| OTA phase margin at feedback factor 1 | 60 degrees or more | 69.9 degrees | fast_hot | ota | schematic |
| OTA phase margin, drawn OTA | 60 degrees or more | 64.1 degrees | fast_hot | ota | extracted cell |
| Settling of C1 through two switches | 0.5 LSB or less | 0 LSB as printed | all | tgate | extracted cell |
| Array DNL after the ratio trim, 16 mismatch samples | 0.5 LSB or less | 0.062 LSB | tt, sample 15 | caparray | extracted cell |
| Sequencer testbench failures | 0 | 0 | | logic | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | logic | RTL in Icarus |
| Sequencer setup slack, slow and fast corners, 5% derate | 0 ns or more | 29.68 ns | | flow | routed netlist |
| Sequencer hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.106 ns | | flow | routed netlist |
| Sequencer routing violations | 0 | 0 | | flow | routed netlist |

The project holds rows of its own, beyond the specification, judged in the same run. The first four are in `signoff/inistep.toml`, and the others each in the configuration of the drawn cell or core that they judge:

| Row of the project's own | Limit | Result | Worst at | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Model minus core in the step from code 127 to 128 | within 0.1 LSB | +0.020 LSB | fast_hot | agree | extracted core |
| Model minus core at the trimmed conversion | 0.15 LSB or less | 0.025 LSB | tt | agree | extracted core |
| C2's change with each ratio bit alone against the step table | 0.05% of C1 or less | 0.030% | fast_hot | ratio_bits | extracted core |
| Largest offset step less the mean step, nominal devices | 0.25 step or less | 0.010 step | slow_cold | model | extracted OTA |
| Quiescent current of the placed core, clock held | 0.7 mA or less | 0.395 mA | fast_hot | cdac | extracted core, flat |
| Area of the placed core (stretch) | 12,000 um2 or less | 23,097 um2, missed | | cdac | drawn core |
| Smallest non-overlap gap | 2 ns or more | 2.35 ns | slow_cold | nonoverlap | extracted cell |
| Largest non-overlap gap | 5 ns or less | 4.63 ns | fast_hot | nonoverlap | extracted cell |
| Level shifter delay | 3 ns or less | 1.55 ns | slow_cold | levelshift | extracted cell |
| Level shifter delay at DVDD 1.08 V and VDD 3.6 V | 3 ns or less | 1.62 ns | slow_cold | levelshift | extracted cell |
| Hold pedestal curvature on the cell alone | within 0.8e-3 per V2 | +0.10e-3 per V2 | fast_hot | trackhold | extracted cell |

The views are those of the datasheet. An extracted core has every cell of the core from its extracted layout (capacitance only) and the wiring between the cells from the extraction of the placed core. The model rows use the real-number model with the parameters that the model bench measured on the extracted core at that corner or sample, trimmed by the trim program from seeded tester readings with the noise deck's estimate (8 readings of each code, and more while the program asked). The agreement bench fits the model on a conversion of code 213 and judges five other codes and one trimmed conversion. The trim bench passes the program one exact reading of each of codes 0, 64, 127 and 128 and of code 0 at offset code 8, so the program runs the carry inference on the transistors, and prints the D64 answer beside it.

The six planted faults were caught in the same run: the OTA's netlist with its compensation resistor 1 um long instead of 10 um (about 270 Ohm, the drawn OTA unchanged) fails the phase margin on the schematic (48.1 degrees at fast_hot), an EN line drawn into the switch's ENB bar fails LVS, the level shifter drawn without the via from its DVDD pin to the input inverter's well tap fails LVS, the replica left out of C1 fails the trimmed DNL at every corner (0.95 to 1.15 LSB), RAT0 and RAT2 swapped on cdac's subcircuit line fail the ratio-bit row at every corner (0.311 to 0.329%), and the word sent most significant bit first fails the sequencer's testbench (3049 failed checks).

Every row is met. `signoff/pending` lists one aim of the project's own that is not, the core's area, and one item that waits on the sign-off tool: the benches take the placed core's wiring from the project's own extraction (see the datasheet's Implementation section).

![Conversion at tt](doc/conversion.png)

### CPU time

The whole `.ci/run` took 19 min 49 s on 8 cores and 103.4 CPU-minutes (102.1 user, 1.3 system), within the 120 allowed on this machine. A second CI run, of aadc018, which only drops an unused offset from the placement script and draws the same GDS, printed the same figures in every row and took 21 min 30 s and 110.9 CPU-minutes (109.4 user, 1.4 system), the worst run measured. CI prints the CPU time of every bench run from the run folders (benches/cpu_times.py); in that run:

| Bench | Runs | Core time a run | CPU a run |
| --- | --- | --- | --- |
| trim | 3 corners | 13 conversions in one transient | 378 to 394 s |
| model | 3 corners and 16 samples, and 3 more under the replica fault | one conversion with the clock held, and a short hold run | 50 to 64 s |
| offset | 8 samples | 3 conversions in one transient | 89 to 103 s |
| agree | 3 corners | 7 conversions with the clock held after the last | 233 to 241 s |
| settle, settle20 | 3 corners each | 7.4 to 9.2 us | 203 to 216 s |
| ratio_bits | 3 corners, and 3 more under the RAT swap | 1.6 us, a reset cycle and two shares at each of 5 switch codes | 55 to 62 s |
| conv (schematic) | 1 | 4.7 us, 5 conversions | 176 s |
| flow | 1 | the stock flow | 243 s |
| cdac | 3 corners | 0.4 us of the placed core with the clock held | 5 to 7 s |
| logic, ota, tgate, caparray, nonoverlap, levelshift, trackhold | one run, or 3 to 6 runs, or 16 samples | Icarus, AC and short transients | under 6 s each |

A command bench's figure is its own CPU time with that of its simulations; a deck's is ngspice's analysis time. The simulations listed add up to 99.7 CPU-minutes. The trim and offset benches run one ngspice session each and set a trim found from the readings in the reset cycle of the same transient. The CPU time of one deck varies by up to a quarter from run to run on this machine: the two whole CI runs before the core was drawn took 120.5 and 121.9 CPU-minutes, with the trim bench at 438 to 465 s a corner.

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts in `FLOW_HOME`, KLayout's Python module in `PYTHON_EXE`, `signoff`) and the IHP SG13G2 kit under `PDK_ROOT`. The first command builds the sequencer, sets up the Python packages in `build/venv`, converts codes 255, 85, 0, 170 and 0 at the typical corner on the schematic (about 2.5 minutes), prints the figures, and writes `build/conversion.png`:

```
make demo
```

The second command runs the tests of the measurement code, the model's bench code and decks, the tester's readings, the noise estimate, the rule script, the array bench, the trim program and its repeat-count study:

```
make test
```

One case is a listed miss, kept in and marked `xfail` so that it does not fail CI; pytest prints it with its reason. In `tests/test_tester.py`, a noisy part whose code-0 error lies a tenth of an offset step from the boundary between offset codes -4 and -3 gets -3 from the program where the exact readings give -4, since the read-again rule weighs only the ratio code's DNL.

On the tester, the trim program turns the readings of a part into its two trim codes (see the datasheet's section on trimming):

```
python3 trim/trim.py readings.csv
```

It exits with 3 and prints `more_readings` lines when its ratio code is not yet settled by the readings; the tester then reads those codes again and runs it once more. `python3 trim/repeats.py` runs the program on 4000 synthetic parts at each number of readings, and its table is the datasheet's.

Other targets:

| Target | What it does |
| --- | --- |
| `make layout` | draws every cell and the placed core (`layout/cdac.py`) into `build/gds/` |
| `make reduced` | extracts the drawn OTA, switch, phase generator, level shifter and track-and-hold and merges their parallel fingers into one device of each size (`layout/reduce.py`), into `build/reduced/`, which the core's benches include |
| `make core` | extracts the placed core's own wiring with Magic (`layout/wiring.py`) and writes `build/core/cdac.spice`, cdac with that wiring, which the extracted core's benches include |
| `make rules` | measures the latch-up tie distance (LU.b) and the wide-metal spacing on each drawn cell and on the placed core, and fails on a violation |
| `make steps` | extracts the array, writes its ratio-trim step table to `build/steps/` and copies it to `trim/ratio_steps.csv` |
| `make pictures` | draws a picture of each drawn cell and of the placed core (`doc/cdac.png`) from the GDS |
| `make plots` | draws the datasheet's curves from the folders of a whole sign-off run in `build/signoff/` |
| `make noise` | runs the noise estimate at the three corners (schematic OTA) |
| `make crossings` | runs the block benches on the drawn netlists at the crossings of the operating ranges (about 9 minutes on 4 cores) and writes `build/crossings/table.md` |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. There are nine configurations:

| Configuration | Kind | Judges |
| --- | --- | --- |
| `signoff/inistep_schematic.toml` | models | convert_tt, the supply current and the OTA's gain and phase margin, on the schematic |
| `signoff/inistep.toml` | models | the trimmed errors and settling on the drawn core (every cell extracted, with the wiring extracted from the placed core), then the model and the sequencer |
| `signoff/cdac.toml` | analog | DRC, LVS against cdac as a whole, extraction and the quiescent current of the placed core, and its area as a stretch row |
| `signoff/ota.toml` | analog | DRC, LVS, extraction and the phase margin of the extracted OTA |
| `signoff/tgate.toml` | analog | DRC, LVS, extraction, the settling of C1 through two extracted switches, and the planted layout fault |
| `signoff/caparray.toml` | analog | DRC, LVS, extraction, the trimmed DNL of the extracted array under mismatch, and the committed step table |
| `signoff/nonoverlap.toml` | analog | DRC, LVS, extraction and the smallest and largest non-overlap gap of the extracted phase generator |
| `signoff/levelshift.toml` | analog | DRC, LVS, extraction, the delay of the extracted level shifter at the corners and at DVDD 1.08 V with VDD 3.6 V, and the planted layout fault |
| `signoff/trackhold.toml` | analog | DRC, LVS, extraction and the pedestal curvature of the extracted track-and-hold |

To run one bench at one corner while you work, use for example `signoff sim signoff/inistep.toml settle --corner slow_cold`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and `cdac`, the core that wires them |
| `layout/` | one drawing script a drawn cell, the core's placement script, the wiring extraction, the drawing helpers, the rule script and the picture script |
| `benches/` | ngspice decks, the command benches, their measurement code and the datasheet plots |
| `model/` | the real-number SystemVerilog model and the parameters of an ideal converter |
| `rtl/` | the sequencer, its self-checking testbench and its reset test |
| `flow/` | the script and settings that take the sequencer through the stock OpenROAD flow |
| `trim/` | the production trim program, the step table of the extracted array with its generator, and the repeat-count study |
| `signoff/` | the nine configurations, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the design failures, the crossings and the plots |
