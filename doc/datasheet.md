# Inistep datasheet

Inistep is an 8-bit cyclic switched-capacitor DAC hard macro for one column of a mobile display source driver, on IHP SG13G2 with sg13_hv devices. It converts a column code into a held voltage between VREFL and VREFH in nine cycles of a 10 MHz clock, so one macro delivers 1.11 MS/s. The analog core runs from VDD (3.0 to 3.6 V) and the sequencer from DVDD (1.2 V standard cells).

Each conversion is one reset cycle followed by eight bit cycles, least significant bit first. In every cycle C1 samples VREFH or VREFL for one bit and then shares its charge with C2 in the feedback of a two-stage Miller OTA, so that after cycle k

    V[k] = a·Vbit[k] + (1 - a)·V[k-1] + a·Vos,    a = C1/(C1 + C2)

After cycle 8 a track-and-hold keeps the result on VOUT for the column buffer while the next code converts. The offset Vos and the ratio a are trimmed once on the tester, with a 5-bit offset trim in the OTA and a 4-bit ratio trim on C2.

![Conversion of codes 255, 85, 0, 170 and 0 at tt, schematic](conversion.png)

## Pins

| Pin | Direction | Domain | Function |
| --- | --- | --- | --- |
| CLK | input | DVDD | conversion clock, 10 MHz, 50% duty cycle |
| RSTN | input | DVDD | asynchronous reset, active low; hold it low across at least one rising and one falling CLK edge |
| DIN[7:0] | input | DVDD | column code, captured at the rising CLK edge that starts a reset cycle |
| DONE | output | DVDD | high for one clock cycle when VOUT holds a new code |
| OST[4:0] | input | VDD | offset trim code, two's complement, -16 to 15, static |
| RAT[3:0] | input | VDD | ratio trim code, two's complement, -8 to 7, static |
| VREFH | input | analog | high reference, 1.4 V |
| VREFL | input | analog | low reference, 0.4 V |
| VCM | input | analog | mid-scale reference, 0.9 V |
| IBIAS | output | analog | bias current of 10 uA drawn from this pin to VSS by your bias generator |
| VOUT | output | analog | held output into the column buffer's input, 1 pF |
| DVDD | supply | | 1.08 to 1.32 V for the sequencer and the level-shifter inputs |
| VDD | supply | | 3.0 to 3.6 V for the analog core |
| VSS | supply | | ground |

The trim inputs come from your chip's trim register at VDD levels and must not change during a conversion. A trim code that changes in a reset cycle takes effect in the conversion that the cycle starts.

## Operating conditions

| Parameter | Range |
| --- | --- |
| VDD | 3.0 to 3.6 V |
| DVDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 85 C |
| CLK frequency | 10 MHz (20 MHz as a stretch figure, see below) |
| VREFH, VREFL, VCM | 1.4, 0.4 and 0.9 V, each from a source of 50 Ohm or less with 20 pF of decoupling |
| IBIAS | 10 uA |
| Load on VOUT | the column buffer's input, 1 pF |

One LSB is (VREFH - VREFL)/256 = 3.90625 mV. Ideally code 85 gives 732.0 mV and code 170 gives 1064.1 mV.

## Conversion timing

| Event | When |
| --- | --- |
| DIN captured | rising CLK edge that starts the reset cycle (cycle 0) |
| Reset cycle | C2 is emptied in phase 1 (CLK high), and C1 samples VREFL |
| Bit k (k = 0 to 7) | sampled in phase 1 of cycle k + 1 and shared in its phase 2 (CLK low) |
| VOUT tracks OUT | phase 2 of cycle 8 |
| VOUT holds the new code | from the rising CLK edge that ends cycle 8, which also starts the next reset cycle |
| DONE | high for the clock cycle after that edge |

Conversions follow each other with no idle cycle, so you can load a new code on DIN every nine clock cycles. Apply the next code after the falling CLK edge in cycle 8 and hold it until after the next rising edge. The flow times DIN as arriving up to 20 ns after a rising edge and held for 2 ns after it. After reset, the first rising CLK edge starts a reset cycle, and the first DONE comes after the first whole conversion.

The sequencer launches BIT and RST on the falling CLK edge and TRK on the rising edge. Inside the core, nonoverlap latches BIT and RST while phase 2 is high and TRK while phase 1 is high, so none of them can change while the phase that it gates is on. Each phase lasts 45 ns nominally, less two non-overlap gaps of 2 to 5 ns.

## Trimming on the tester

Each part needs one offset code and one ratio code, found from five readings:

1. Set OST and RAT to 0.
2. Read VOUT at codes 0, 64 and 128, each after a conversion of the same code. Repeat each reading 16 times.
3. Set OST to 8 and read code 0 again, 16 times.
4. Write the readings to a CSV file with the header `code,offset_code,volts`, one reading a row, in any order.
5. Run the trim program and write the two codes it prints into the trim register.

```
python3 trim/trim.py readings.csv
```

For example, for the test part in `tests/cases/trim/part.csv`:

```
readings_averaged = 8
offset_step_mv = 1.05
code0_untrimmed_lsb = 0.3072
share_ratio = 0.5004
offset_code = -1
ratio_code = 1
code0_residue_lsb = 0.0396293
dnl_untrimmed_lsb = 0.198309
dnl_residue_lsb = 0.0622464
```

The program averages repeated readings of a code, measures this part's own offset step from the two code-0 readings (the step moves by about 10% over the corners), and infers a = 1 - D64/D128 from the differences of the readings, which cancels the offset and the references. It picks the ratio code from the step table of the extracted array (trim/ratio_steps.csv) and prints the code-0 error and the DNL that it expects after the trim.

The ratio inference magnifies reading errors about four times, so the trimmed DNL moves by about 4·(e64 - (e0 + e128)/2) LSB for reading errors e in LSB. Average enough readings to hold that below 0.1 LSB.

Exit codes:

| Exit | Meaning |
| --- | --- |
| 0 | the part is trimmed |
| 1 | the offset lies beyond the trim range and leaves more than 1 LSB at code 0; the end code is printed |
| 2 | the readings or the step table were refused: a missing code or second offset code, a garbled or non-finite value, an empty file, or readings that give no ratio |

## Results

Every figure below was made by the CI run of commit c719ea0 (`.ci/run` on a fresh clone with an empty HOME), which signed off all five configurations. The corners are tt (3.3 V, 27 C, DVDD 1.2 V), slow_cold (ss, 3.0 V, -40 C, DVDD 1.08 V, worst-case passives) and fast_hot (ff, 3.6 V, 85 C, DVDD 1.32 V, best-case passives). The view says what was simulated:
- schematic: every cell from its SPICE netlist, with junction areas and estimated wire loads.
- extracted core: the OTA, the switches and the capacitor array from their extracted layouts (capacitance only), and the phase generator, the level shifters and the track-and-hold, which are not drawn yet, from their SPICE netlists. signoff's own tables call these runs schematic, because part of the core still is.
- extracted cell: the drawn cell alone.
- model: the real-number model with the parameters that the model bench measured on the extracted core at that corner or mismatch sample.

| Row | Limit | tt | slow_cold | fast_hot | Bench | View |
| --- | --- | --- | --- | --- | --- | --- |
| INL after both trims | 0.5 LSB or less | 0.138 | 0.212 | 0.081 | model | model |
| DNL after both trims | 0.5 LSB or less | 0.087 | 0.136 | 0.052 | model | model |
| INL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.094 to 0.188 | | | model | model |
| DNL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.021 to 0.164 | | | model | model |
| DNL before the ratio trim, 16 mismatch samples (stretch) | 0.5 LSB or less | 0.017 to 0.132 | | | model | model |
| Model against transistors at codes 85 and 170, both trims 0 | 1 LSB or less | 0.048 | 0.016 | 0.074 | agree | extracted core |
| Code-0 error after the offset trim | within 1 LSB | -0.124 | +0.134 | +0.032 | trim | extracted core |
| Code-0 error after the offset trim, 8 mismatch samples | within 1 LSB | -0.096 to +0.207 | | | offset | extracted core |
| Code-85 error after the offset trim, before the ratio trim | within 2 LSB | -0.329 | -0.074 | -0.164 | trim | extracted core |
| Code-170 error after the offset trim, before the ratio trim | within 2 LSB | -0.483 | -0.121 | -0.397 | trim | extracted core |
| Settling at the end of every phase at 10 MHz | 0.5 LSB or less | 0.058 | 0.025 | 0.032 | settle | extracted core |
| Settling at 20 MHz (stretch) | 1 LSB or less | 0.070 | 0.307 | 0.081 | settle20 | extracted core |
| Output error at codes 85 and 170, both trims 0 (convert_tt) | 2 LSB or less | 0.599 | | | conv | schematic |
| Supply current from VDD | 0.7 mA or less | 0.426 mA | | | conv | schematic |
| OTA DC gain | 66 dB or more | 74.2 dB | 75.2 dB | 73.1 dB | ota | schematic |
| OTA phase margin at feedback factor 1 | 60 degrees or more | 78.5 | 87.1 | 69.8 | ota | schematic |
| OTA phase margin, drawn OTA | 60 degrees or more | 73.2 | 81.1 | 65.0 | ota | extracted cell |
| Settling of C1 through two switches | 0.5 LSB or less | 0 | 0 | 0 | tgate | extracted cell |
| Array DNL after the ratio trim, 16 mismatch samples | 0.5 LSB or less | 0.0001 to 0.062 | | | caparray | extracted cell |
| Sequencer testbench failures | 0 | 0 | | | logic | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | | logic | RTL in Icarus |
| Sequencer setup slack, slow and fast corners, 5% derate | 0 ns or more | 29.68 ns | | | flow | routed netlist |
| Sequencer hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.106 ns | | | flow | routed netlist |
| Sequencer routing violations | 0 | 0 | | | flow | routed netlist |

Figures are in LSB unless a unit is given. The settling of C1 through two switches prints as 0 because 40 ns is about 26 time constants (1.36, 1.53 and 1.20 ns). The sequencer rows are judged once, since the flow times both Liberty corners itself and the RTL bench has no process corner.

The same run printed these figures, which no row judges:

| Figure | tt | slow_cold | fast_hot | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Code-0 error before the offset trim | -0.124 LSB | -0.192 LSB | +0.031 LSB | trim | extracted core |
| Output change per offset code | 1.149 mV | 1.022 mV | 1.266 mV | trim | extracted core |
| Offset code and ratio code picked by the trim program | 0, +1 | +1, +1 | 0, 0 | trim | extracted core |
| Worst miss of the C2 change at ratio codes -6 and +5 against the step table | -0.007% | -0.004% | +0.005% | trim | extracted core |
| Cycle-8 settling residue less that of cycles 1 to 7, 10 MHz | -0.115 mV | 0.090 mV | 0.098 mV | settle | extracted core |
| C1/(C1+C2) at ratio code 0 | 0.49999 | 0.50016 | 0.49978 | model | extracted array |
| OTA input offset at offset code 0, and its step per code | -4.38, 1.024 mV | -4.04, 0.924 mV | -4.70, 1.113 mV | model | extracted OTA |
| Net injection step q a cycle | +0.080 mV | +0.042 mV | +0.185 mV | model | extracted core |
| Hold pedestal p0, its slope p1 and its curvature p2 | 1.48 mV, -0.16%, 1.5 mV/V2 | 1.24 mV, -0.09%, 2.3 mV/V2 | 1.98 mV, -0.20%, 0.9 mV/V2 | model | extracted core |

The ratio code that the trim program picks from the model's readings (+1 at tt, +2 at slow_cold) is one or two steps above the code that would centre C1/(C1+C2). Worked by hand from the measured p2 at tt, the curvature of the hold pedestal lifts the reading at code 0 more than those at codes 64 and 128, which moves the inferred C1/(C1+C2) by about +0.0002. The DNL after both trims stayed at or below 0.164 LSB in the 16 samples, so the rows hold with room.

Over the 8 mismatch samples of the offset bench, the code-0 error before the offset trim ran from -0.95 to +0.68 LSB. The 32 offset codes reach -4.2 to +3.9 LSB even at the smallest step (slow_cold).

The settling residues are within the simulator's own scatter of about 0.2 mV, so the cycle-8 difference above reads both signs and cannot confirm the 0.1 mV target any closer.

## Curves

![INL and DNL after both trims at each corner, model](linearity.png)

![DNL before the ratio trim in 16 mismatch samples, model](dnl_untrimmed.png)

![Settling at the end of every phase at 10 MHz, extracted core](settling.png)

![OTA loop gain at each corner, schematic](ota_loop.png)

The curves are drawn by `make plots` (benches/datasheet_plots.py) from the run folders of the CI run of c719ea0. The conversion at the top is from the same run's conv bench.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a conversion is an estimate from .noise. The noise deck runs the schematic OTA in the share phase, with C1 and C2 in its feedback and the hold load on OUT, from 1 kHz to 10 GHz. The estimate then adds the kT/C noise that C1 samples in every cycle (weighted by a squared), weights each cycle's sample by (1 - a) squared for every later cycle, and adds the kT/C noise of the 1 pF hold load. The estimate treats the OTA's low-frequency noise as fresh in every cycle, which overstates it.

| Corner | OTA output noise in the share phase | Estimated output noise of a conversion |
| --- | --- | --- |
| tt | 262 uV rms | 312 uV rms (0.080 LSB) |
| slow_cold | 243 uV rms | 288 uV rms (0.074 LSB) |
| fast_hot | 279 uV rms | 332 uV rms (0.085 LSB) |

These figures come from `make noise` (schematic) on the noise deck of commit c719ea0, outside CI, and no row judges them.

## Implementation

The OTA, the switch and the capacitor array are drawn by the scripts in layout/ and are clean in the kit's DRC and LVS. The phase generator, the level shifters and the track-and-hold are simulated from their SPICE netlists and are not drawn yet.

| Cell | Size | Area |
| --- | --- | --- |
| ota | 37.7 x 109.4 um | 4118 um2 |
| tgate | 6.4 x 9.3 um | 60 um2 |
| caparray | 91.0 x 68.5 um | 6235 um2 |

The core uses 20 switches, so the drawn cells take about 11,600 um2. The core will therefore exceed the 0.012 mm2 target once the rest of it is drawn, and the OTA's wiring channels are the first place to win area back.

![OTA](ota.png) ![Switch](tgate.png) ![Capacitor array](caparray.png)

In the same CI run, the sequencer went through the kit's stock OpenROAD flow (`flow/flow.py`) at the slow and fast Liberty corners with a 5% derate at 10 MHz. It has 70 cells with 1361 um2 of standard-cell area (17 flip-flops, 10 clock-tree cells and 16 buffers from timing repair), placed in a 100 um core because the stock power ring needs one that large. The flow's own LVS step is not run, because it fails as installed.
