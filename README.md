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

RESULTS-TABLE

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
