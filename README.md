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

Every figure below comes from the schematic, simulated in ngspice with the kit's models, junction areas and estimated wire loads. None comes from an extracted layout, since no cell is drawn yet.

The figures were made by `signoff run signoff/inistep.toml` in the CI run (`.ci/run` on a fresh clone) of commit 02c9c80, at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C). The worst corner is given.

| Specification row | Limit | Result | Worst at | Bench |
| --- | --- | --- | --- | --- |
| Output error at codes 85 and 170, both trims at code 0 (convert_tt) | 2 LSB or less | 1.30 LSB | tt | conv |
| Supply current from VDD, bias included | 0.7 mA or less | 0.425 mA | tt | conv |
| Code-0 error after the offset trim | within 1 LSB | 0.121 LSB | slow_cold | trim |
| Code-0 error after the offset trim, 8 mismatch samples | within 1 LSB | 0.149 LSB | tt, sample 4 | offset |
| Code-85 error after the offset trim, before the ratio trim | within 2 LSB | 0.095 LSB | slow_cold | trim |
| Code-170 error after the offset trim, before the ratio trim | within 2 LSB | 0.178 LSB | slow_cold | trim |
| Settling at the end of each phase at 10 MHz | 0.5 LSB or less | 0.051 LSB | tt | settle |
| Settling at 20 MHz (stretch) | 1 LSB or less | 0.428 LSB | slow_cold | settle20 |
| OTA DC gain at mid-scale | 66 dB or more | 73.7 dB | fast_hot | ota |
| OTA phase margin at feedback factor 1 | 60 degrees or more | 69.5 degrees | fast_hot | ota |
| INL and DNL after both trims, model | 0.5 LSB or less | not built yet | | model |
| Model against transistors at codes 85 and 170 | 1 LSB or less | not built yet | | agree |
| Sequencer bench, reset test, slack and routing | | not built yet | | logic, flow |

The same run printed these figures, which no row judges:

| Figure | tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- |
| Smallest latch margin to the phase edges (1 ns or more) | 2.54 ns | | | conv |
| Code 0 after 170 less code 0 after 85 | -0.002 LSB | | | conv |
| Systematic OTA input offset | -0.30 mV | -0.38 mV | -0.24 mV | ota |
| OTA unity-gain frequency | 70.4 MHz | 79.2 MHz | 66.5 MHz | ota |
| Output change per offset trim code | 1.055 mV | 0.945 mV | 1.155 mV | trim |
| Cycle-8 settling residue less that of cycles 1 to 7 | 0.12 mV | 0.13 mV | 0.18 mV | settle |
| Inferred C2 change at ratio codes -6 and +5, worst miss of the nominal step table | -0.064% | -0.059% | -0.058% | trim |

Outside CI, the conv deck converted at slow_cold and at fast_hot too, with untrimmed errors of 1.07 and 1.67 LSB and latch margins of 2.53 and 1.46 ns (`signoff sim signoff/inistep.toml conv --corner slow_cold`, and likewise fast_hot).

![Conversion at tt](doc/conversion.png)

One conversion takes about 30 s of CPU at tt. The conv deck's five conversions (4.72 us) took 154 s in the CI run, beside seven other simulations, and 147 s alone in `signoff sim signoff/inistep.toml conv --corner tt`. The whole `.ci/run` took 11 min 32 s on 8 cores, 74 min of CPU, of which `signoff run` took 672 s.

The figures that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending` with their reasons.

## Running it

You need the machine's EDA tools on PATH (ngspice 45, Icarus Verilog, `signoff`) and the IHP SG13G2 kit under `PDK_ROOT`. The first command builds the sequencer, sets up the Python packages in `build/venv`, converts codes 255, 85, 0, 170 and 0 at the typical corner (about 2.5 minutes), prints the figures, and writes `build/conversion.png`:

```
make demo
```

The second command runs the tests of the measurement code and the trim arithmetic:

```
make test
```

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. `signoff run signoff/inistep.toml` runs every bench at the corners of the specification and judges each row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. To run one bench at one corner while you work, use `signoff sim signoff/inistep.toml conv --corner tt`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and `cdac`, the core that wires them |
| `benches/` | ngspice decks, the command benches and their measurement code |
| `rtl/` | the sequencer in SystemVerilog |
| `trim/` | the trim computation |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures and the plots |
