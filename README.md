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

The figures below were made by the CI run of commit e87da2f (`.ci/run` on a fresh clone with an empty HOME), which ended with SIGNOFF PASS on all five configurations. Each row gives the worst figure over the corners tt, slow_cold and fast_hot, or over the mismatch samples. The [datasheet](doc/datasheet.md) gives every corner, the views in full, and the figures that no row judges.

| Specification row | Limit | Result | Worst at | Bench | View |
| --- | --- | --- | --- | --- | --- |
| INL after both trims | 0.5 LSB or less | 0.123 LSB | slow_cold | model | model |
| DNL after both trims | 0.5 LSB or less | 0.049 LSB | tt | model | model |
| INL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.131 LSB | tt, sample 16 | model | model |
| DNL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.096 LSB | tt, sample 16 | model | model |
| DNL before the ratio trim, 16 mismatch samples (stretch) | 0.5 LSB or less | 0.133 LSB | tt, sample 7 | model | model |
| Model against transistors at codes 85 and 170 (judged at 127, 128 and 255 too) | 1 LSB or less | 0.104 LSB | fast_hot, code 255 | agree | extracted core |
| Code-0 error after the offset trim | within 1 LSB | 0.131 LSB | fast_hot | trim | extracted core |
| Code-0 error after the offset trim, 8 mismatch samples | within 1 LSB | -0.132 LSB | tt, sample 6 | offset | extracted core |
| Code-85 error after the offset trim, before the ratio trim | within 2 LSB | -0.278 LSB | tt | trim | extracted core |
| Code-170 error after the offset trim, before the ratio trim | within 2 LSB | -0.421 LSB | tt | trim | extracted core |
| Settling at the end of each phase at 10 MHz | 0.5 LSB or less | 0.039 LSB | tt | settle | extracted core |
| Settling at 20 MHz (stretch) | 1 LSB or less | 0.262 LSB | slow_cold | settle20 | extracted core |
| Output error at codes 85 and 170, both trims 0 (convert_tt) | 2 LSB or less | 0.636 LSB | tt | conv | schematic |
| Supply current from VDD, bias included | 0.7 mA or less | 0.431 mA | tt | conv | schematic |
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

The project holds four rows of its own, beyond the specification (in `signoff/inistep.toml`), judged in the same run:

| Row of the project's own | Limit | Result | Worst at | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Model minus core in the step from code 127 to 128 | within 0.1 LSB | +0.016 LSB | tt | agree | extracted core |
| Model minus core at the trimmed conversion | 0.15 LSB or less | 0.046 LSB | fast_hot | agree | extracted core |
| C2's change with each ratio bit alone against the step table | 0.05% of C1 or less | 0.0095% | slow_cold | ratio_bits | extracted core |
| Largest offset step less the mean step, nominal devices | 0.25 step or less | 0.010 step | slow_cold | model | extracted OTA |

The views are those of the datasheet. The model rows use the real-number model with the parameters that the model bench measured on the extracted core at that corner or sample, trimmed by the trim program from seeded tester readings with the noise deck's estimate (8 readings of each code, and more while the program asked). The agreement bench fits the model on a conversion of code 213 and judges five other codes and one trimmed conversion. The trim bench passes the program one exact reading of each of codes 0, 64, 127 and 128 and of code 0 at offset code 8, so the program runs the carry inference on the transistors, and prints the D64 answer beside it. An extracted core has the OTA, the switches and the array extracted (capacitance only) and the phase generator, the level shifters and the track-and-hold from their SPICE netlists, which is why signoff's own tables call those runs schematic.

The five planted faults were caught in the same run: the OTA's netlist with its compensation resistor 1 um long instead of 10 um (about 270 Ohm, the drawn OTA unchanged) fails the phase margin on the schematic (48.1 degrees at fast_hot), an EN line drawn into the switch's ENB bar fails LVS, the replica left out of C1 fails the trimmed DNL at every corner (0.84 to 1.02 LSB), RAT0 and RAT2 swapped on cdac's subcircuit line fail the ratio-bit row at every corner (0.297 to 0.305%), and the word sent most significant bit first fails the sequencer's testbench (3049 failed checks).

Every row is met. `signoff/pending` lists one aim of the project's own that is not: the CPU time of CI (below).

![Conversion at tt](doc/conversion.png)

### CPU time

The whole `.ci/run` took 22 min 41 s on 8 cores and 120.5 CPU-minutes (119.1 user, 1.4 system), over the 100 allowed on this machine. A second CI run, of 3ddf95a, which only keeps the finger merging within one subcircuit and left the reduced netlists byte for byte the same, printed the same figures in every row and took 23 min 13 s and 121.9 CPU-minutes (120.5 user, 1.4 system), the worst run measured. This machine runs the same deck about 1.75 times slower than the one on which CI once took 102 CPU-minutes, and the CPU time of one deck varies by up to a quarter from run to run here: the trim bench at tt took 380 s in one run and 481 s in a CI run an hour later, on the same code (with the 10 ns step that was later dropped) and with identical figures. Three cuts were tried without dropping a row, corner or sample: merging the parallel fingers of the extracted OTA and switch (kept), the KLU solver (kept), and a largest time step of 10 ns (dropped, since it stopped two offset samples and the model's tail fit and moved the settling figures); the design failures give the figures. CI is not gated on CPU time. CI prints the CPU time of every bench run from the run folders (benches/cpu_times.py); in that run:

| Bench | Runs | Core time a run | CPU a run |
| --- | --- | --- | --- |
| trim | 3 corners | 13 conversions in one transient | 438 to 465 s |
| model | 3 corners and 16 samples, and 3 more under the replica fault | one conversion with the clock held, and a short hold run | 59 to 79 s |
| offset | 8 samples | 3 conversions in one transient | 98 to 113 s |
| agree | 3 corners | 7 conversions with the clock held after the last | 273 to 286 s |
| settle, settle20 | 3 corners each | 7.4 to 9.2 us | 254 to 277 s |
| ratio_bits | 3 corners, and 3 more under the RAT swap | 1.6 us, a reset cycle and two shares at each of 5 switch codes | 63 to 68 s |
| conv (schematic) | 1 | 4.7 us, 5 conversions | 226 s |
| flow | 1 | the stock flow | 237 s |
| logic, ota, tgate, caparray | one run, or 3 corners or 16 samples | Icarus, AC and short transients | under 7 s each |

A command bench's figure is its own CPU time with that of its simulations; a deck's is ngspice's analysis time. The simulations listed add up to 118.3 CPU-minutes. The trim and offset benches run one ngspice session each and set a trim found from the readings in the reset cycle of the same transient.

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
