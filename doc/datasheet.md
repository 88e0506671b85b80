# Inistep datasheet

Inistep is an 8-bit cyclic switched-capacitor DAC hard macro for one column of a mobile display source driver, on IHP SG13G2 with sg13_hv devices. It converts a column code into a held voltage between VREFL and VREFH in nine cycles of a 10 MHz clock, so one macro delivers 1.11 MS/s. The analog core runs from VDD (3.0 to 3.6 V) and the sequencer from DVDD (1.2 V standard cells).

Each conversion is one reset cycle followed by eight bit cycles, least significant bit first. In every cycle C1 samples VREFH or VREFL for one bit and then shares its charge with C2 in the feedback of a two-stage Miller OTA, so that after cycle k

    V[k] = a·Vbit[k] + (1 - a)·V[k-1] + (a + b)·Vos,    a = C1/(C1 + C2),    b = CB/(C1 + C2)

where CB, about 141 fF, is the capacitance of C1's plate on the X side to every node but OUT, which samples VCM in phase 1 and joins X, at VCM + Vos, in phase 2. The output therefore moves 1 + b/a, about 1.13, times the OTA's offset.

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

Each part needs one offset code and one ratio code, which the trim program finds from readings of VOUT taken with both trims at 0:

1. Set OST and RAT to 0.
2. Read VOUT at codes 0, 64, 127 and 128, each after a conversion of the same code, 8 times each. Code 127 is optional, since codes 0, 64 and 128 are the specification's procedure, but without it the ratio code comes out biased (see below).
3. Set OST to 8 and read code 0 8 times.
4. Write the readings to a CSV file with the header `code,offset_code,volts`, one reading a row, in any order.
5. Run the trim program. If it exits with 3, take the further readings that its `more_readings` lines ask for, add them to the file and run it again.
6. Write the two codes that it prints into the trim register.

This default flow takes 40 readings a part (see Number of readings).

```
python3 trim/trim.py readings.csv
```

For example, for the synthetic part in `tests/cases/trim/carry_part.csv`, read 16 times at each code:

```
readings_averaged = 80
offset_step_mv = 1.03477
code0_untrimmed_lsb = 1.60928
share_ratio = 0.499292
offset_code = -6
ratio_code = -3
code0_residue_lsb = 0.0166427
dnl_untrimmed_lsb = 0.350899
dnl_residue_lsb = 0.00384035
ratio_method = carry
share_sigma = 6.03875e-05
dnl_excess_bound_lsb = 0
```

The program averages the readings of each code and measures this part's own offset step from the code-0 means at the two offset codes, because the step moves by about 10% over the corners. It infers a = C1/(C1 + C2) from differences of the means, which cancels the offset and the references, and picks the ratio code from the step table of the extracted array (trim/ratio_steps.csv). It then prints the code-0 error and the DNL that it expects after the trim.

With code 127 read, the program solves D/D128 = (2a - 1 + (1 - a)^8)/a for a, where D = V128 - V127 is the step across the major carry and D128 = V128 - V0. A reading error e then moves the trimmed DNL by about sqrt(2)·e. Without code 127, the program takes a = 1 - D64/D128, and the trimmed DNL moves by about 4·(e64 - (e0 + e128)/2), for reading errors in LSB. The track-and-hold's pedestal also bends the readings at 0.4, 0.65 and 0.9 V unequally. At a curvature of 2.3e-3 per volt squared, the former hold switch's worst, this raises the D64 result by about 2.9e-4 in a, which picks a ratio code one or two codes high; the narrow switch gives about 0.3e-3 per volt squared in the core. Codes 127 and 128 lie 4 mV apart, where the pedestal is flat, so the carry result does not see it.

| Output | Meaning |
| --- | --- |
| `readings_averaged` | number of readings used |
| `offset_step_mv` | output change per offset code, fitted through the code-0 means |
| `code0_untrimmed_lsb` | code-0 error at offset code 0 |
| `share_ratio` | a at ratio code 0 |
| `offset_code`, `ratio_code` | the codes to write, in two's complement |
| `code0_residue_lsb`, `dnl_residue_lsb` | code-0 error and largest DNL expected after the trim |
| `dnl_untrimmed_lsb` | largest DNL at ratio code 0 |
| `ratio_method` | `carry` where code 127 was read, `d64` otherwise |
| `share_sigma` | standard deviation of `share_ratio`, from the spread of the readings but never from less than 0.33 mV a reading |
| `dnl_excess_bound_lsb` | the most DNL that `ratio_code` can leave beyond the best code of any a within 2 `share_sigma` of `share_ratio` |
| `more_readings` | one line `CODE,OFFSET_CODE,COUNT` for each code to read COUNT more times, printed only when a request is made |

### Reading again

The program pools the spread of the readings over every code read into one noise figure, never less than 0.33 mV a reading, and finds `share_sigma` from it with each mean's own count. The floor keeps a tester whose repeats quantise to identical values from claiming no spread, so read VOUT with a resolution of 0.1 mV or finer. For every a within 2 `share_sigma` of `share_ratio`, the program compares the DNL that its ratio code would leave with the DNL of the best code there. Where the largest difference, `dnl_excess_bound_lsb`, is above 0.1 LSB, or a code that the method uses was read only once, the program asks for more readings of the three codes that the method uses (0, 64 and 128, or 0, 127 and 128). COUNT brings each of them to the same total, the smallest one at which the bound would fall to 0.1 LSB if the means and the spread stayed as they are.

Next to a boundary between two ratio codes both codes leave nearly the same DNL, so a part there is not asked again unless the bound says that the DNL itself is at stake. A request never takes a code beyond 64 readings (`--ceiling` sets another limit). Once every code that the method uses has reached the ceiling, the program keeps its best code and exits with 0, and a note on stderr gives the bound.

| Exit | Meaning |
| --- | --- |
| 0 | the part is trimmed with a bound of 0.1 LSB or less, or with its codes read up to the ceiling |
| 1 | the offset lies beyond the trim range and leaves more than 1 LSB at code 0, and the end code is printed |
| 2 | the readings or the step table were refused: a missing code or second offset code, a garbled or non-finite value, an empty file, or readings that give no ratio |
| 3 | the bound is above 0.1 LSB or a code was read once, so take the readings that the `more_readings` lines give and run the program again |

Where two apply, 2 wins over 1 and 1 over 3, because more readings cannot bring the offset back into the trim range.

### Number of readings

The number of readings comes from `python3 trim/repeats.py` (4000 parts, seed 7) at commit c575680, run outside CI in 67 s: the trim program on synthetic parts from the recursion, not on the transistors. The parts have a ratio error of 0.3% rms, offsets of up to 8 mV either way, offset steps of 0.86 to 1.19 mV, a pedestal slope of -1.4e-3 to -1.8e-3 and a curvature of 0.9e-3 to 2.3e-3 per volt squared, and 0.33 mV rms of noise on every reading, the noise estimate's largest figure. Every part is read in the default flow's five keys (codes 0, 64, 127 and 128, and code 0 at offset code 8). The DNL is the largest over the 256 codes of the part's own output at the codes chosen, and the best ratio code of the worst part leaves 0.235 LSB.

| Readings a code | Read again | Readings a part | Largest DNL | 99.9th percentile DNL | Parts asked to read again | Readings added a part |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | no | 5.0 | 0.539 LSB | 0.380 LSB | 100.0% | 0.0 |
| 1 | yes | 45.4 | 0.235 LSB | 0.178 LSB | 100.0% | 40.4 |
| 4 | no | 20.0 | 0.260 LSB | 0.220 LSB | 92.7% | 0.0 |
| 4 | yes | 49.7 | 0.235 LSB | 0.178 LSB | 92.7% | 29.7 |
| 8 | no | 40.0 | 0.235 LSB | 0.195 LSB | 52.4% | 0.0 |
| 8 | yes | 54.3 | 0.235 LSB | 0.178 LSB | 52.4% | 14.3 |
| 16 | no | 80.0 | 0.235 LSB | 0.178 LSB | 16.2% | 0.0 |
| 16 | yes | 82.6 | 0.235 LSB | 0.178 LSB | 16.2% | 2.6 |
| 32 | no | 160.0 | 0.235 LSB | 0.178 LSB | 0.0% | 0.0 |
| 32 | yes | 160.0 | 0.235 LSB | 0.178 LSB | 0.0% | 0.0 |

At the default flow of 40 readings, the first answer held every one of the 4000 parts within 0.25 LSB (99.9th percentile 0.195 LSB, largest 0.235 LSB, the floor that the best code of the worst part leaves). The program asks 52.4% of the parts to read again, about 14 readings more a part on average, which brings the 99.9th percentile to 0.178 LSB. A tester that must bound its time may write the codes that the program prints with exit 3, because they are the first answer of the table. Without code 127 the pedestal's bias remains in the ratio code. The model bench reads as this section says, 8 times and then as often as the program asks, with the noise that the noise deck estimates at each corner.

## Results

Every figure below was made by the CI run of commit a33e508 (`.ci/run` on a fresh clone with an empty HOME), which signed off all nine configurations with SIGNOFF PASS. The corners are tt (3.3 V, 27 C, DVDD 1.2 V), slow_cold (ss, 3.0 V, -40 C, DVDD 1.08 V, worst-case passives) and fast_hot (ff, 3.6 V, 85 C, DVDD 1.32 V, best-case passives). The view says what was simulated:
- schematic: every cell from its SPICE netlist, with junction areas and no wiring between the cells.
- extracted core: every cell of the core from its extracted layout (capacitance only, with parallel fingers merged in all but the array), and the wiring between the cells from the extraction of the placed core (see Implementation).
- extracted cell: the drawn cell alone.
- extracted OTA: the model bench's OTA deck on the extracted OTA, in unity feedback.
- model: the real-number model with the parameters that the model bench measured on the extracted core at that corner or mismatch sample.

| Row | Limit | tt | slow_cold | fast_hot | Bench | View |
| --- | --- | --- | --- | --- | --- | --- |
| INL after both trims | 0.5 LSB or less | 0.056 | 0.031 | 0.043 | model | model |
| DNL after both trims | 0.5 LSB or less | 0.067 | 0.020 | 0.046 | model | model |
| INL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.023 to 0.063 | | | model | model |
| DNL after both trims, 16 mismatch samples | 0.5 LSB or less | 0.002 to 0.078 | | | model | model |
| DNL before the ratio trim, 16 mismatch samples (stretch) | 0.5 LSB or less | 0.002 to 0.180 | | | model | model |
| Model against transistors at codes 85 and 170 (judged at 127, 128 and 255 too), both trims 0 | 1 LSB or less | 0.019 | 0.024 | 0.018 | agree | extracted core |
| Code-0 error after the offset trim | within 1 LSB | +0.012 | -0.044 | +0.118 | trim | extracted core |
| Code-0 error after the offset trim, 8 mismatch samples | within 1 LSB | -0.118 to +0.148 | | | offset | extracted core |
| Code-85 error after the offset trim, before the ratio trim | within 2 LSB | +0.062 | +0.004 | +0.172 | trim | extracted core |
| Code-170 error after the offset trim, before the ratio trim | within 2 LSB | +0.107 | +0.113 | +0.149 | trim | extracted core |
| Settling at the end of every phase at 10 MHz | 0.5 LSB or less | 0.029 | 0.020 | 0.032 | settle | extracted core |
| Settling at 20 MHz (stretch) | 1 LSB or less | 0.118 | 0.182 | 0.363 | settle20 | extracted core |
| Output error at codes 85 and 170, both trims 0 (convert_tt) | 2 LSB or less | 0.590 | | | conv | schematic |
| Supply current from VDD | 0.7 mA or less | 0.425 mA | | | conv | schematic |
| OTA DC gain | 66 dB or more | 73.9 dB | 74.9 dB | 72.9 dB | ota | schematic |
| OTA phase margin at feedback factor 1 | 60 degrees or more | 78.6 | 87.2 | 69.9 | ota | schematic |
| OTA phase margin, drawn OTA | 60 degrees or more | 72.3 | 80.2 | 64.1 | ota | extracted cell |
| Settling of C1 through two switches | 0.5 LSB or less | 0 | 0 | 0 | tgate | extracted cell |
| Array DNL after the ratio trim, 16 mismatch samples | 0.5 LSB or less | 0.0001 to 0.062 | | | caparray | extracted cell |
| Sequencer testbench failures | 0 | 0 | | | logic | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | | logic | RTL in Icarus |
| Sequencer setup slack, slow and fast corners, 5% derate | 0 ns or more | 29.68 ns | | | flow | routed netlist |
| Sequencer hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.106 ns | | | flow | routed netlist |
| Sequencer routing violations | 0 | 0 | | | flow | routed netlist |

Figures are in LSB unless a unit is given. The settling of C1 through two switches prints as 0 because 40 ns is about 26 time constants (1.36, 1.53 and 1.20 ns). The sequencer rows are judged once, since the flow times both Liberty corners itself and the RTL bench has no process corner.

The rows of the project's own, beyond the specification, were judged in the same run. The first four are in signoff/inistep.toml, and the others each in the configuration of the drawn cell or core that they judge:

| Row | Limit | tt | slow_cold | fast_hot | Bench | View |
| --- | --- | --- | --- | --- | --- | --- |
| Model minus core in the step from code 127 to 128 | within 0.1 LSB | +0.015 | +0.014 | +0.020 | agree | extracted core |
| Model minus core at the trimmed conversion (code 170 at offset code +8 and ratio code +5) | 0.15 LSB or less | 0.025 | 0.023 | 0.022 | agree | extracted core |
| Largest miss of C2's change against the step table, each ratio bit alone | 0.05% or less | 0.020% | 0.011% | 0.030% | ratio_bits | extracted core |
| Largest offset step less the mean step, over the 31 steps, nominal devices | 0.25 step or less | 0.009 | 0.010 | 0.008 | model | extracted OTA |
| Quiescent current of the placed core, clock held low | 0.7 mA or less | 0.393 mA | 0.391 mA | 0.395 mA | cdac | extracted core, flat |
| Area of the placed core (stretch) | 12,000 um2 or less | 23,097 um2 | | | cdac | drawn core |
| Smallest non-overlap gap | 2 ns or more | 2.43 ns | 2.35 ns | 2.45 ns | nonoverlap | extracted cell |
| Largest non-overlap gap | 5 ns or less | 4.60 ns | 4.48 ns | 4.63 ns | nonoverlap | extracted cell |
| Level shifter delay into the RST input | 3 ns or less | 0.91 ns | 1.55 ns | 0.70 ns | levelshift | extracted cell |
| The same at DVDD 1.08 V and VDD 3.6 V | 3 ns or less | 1.23 ns | 1.62 ns | 0.99 ns | levelshift | extracted cell |
| Hold pedestal curvature, cell alone with OUT through 500 Ohm | within 0.8e-3 per V2 | +0.05e-3 | +0.07e-3 | +0.10e-3 | trackhold | extracted cell |

The quiescent-current row simulates the placed core as signoff extracts it in one piece (flat, with every finger as drawn), 0.4 us with the clock held low. The core's area misses its stretch row, and the pending list says so.

The same run printed these figures, which no row judges:

| Figure | tt | slow_cold | fast_hot | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Code-0 error before the offset trim | -1.172 LSB | -1.164 LSB | -1.132 LSB | trim | extracted core |
| Output change per offset code | 1.157 mV | 1.093 mV | 1.220 mV | trim | extracted core |
| Offset code and ratio code picked by the trim program (carry inference) | +4, -1 | +4, 0 | +4, -2 | trim | extracted core |
| Ratio code of the D64 inference, printed beside | 0 | +1 | -1 | trim | extracted core |
| C1/(C1+C2) inferred from the carry, and from D64 | 0.499832, 0.500077 | 0.500012, 0.500250 | 0.499611, 0.499891 | trim | extracted core |
| Code 0 at offset codes -12 and +12 against the program's line | +0.010, -0.008 mV | +0.008, +0.000 mV | +0.007, -0.005 mV | trim | extracted core |
| C2's change at ratio code -1 less the step table's | 0.017% | 0.018% | 0.016% | trim | extracted core |
| Cycle-8 settling residue less that of cycles 1 to 7, 10 MHz | +0.096 mV | +0.080 mV | -0.070 mV | settle | extracted core |
| C1/(C1+C2) at ratio code 0 | 0.49975 | 0.49994 | 0.49953 | model | extracted core |
| OTA input offset at offset code 0, and its mean step per code | -4.21, 1.027 mV | -4.07, 0.979 mV | -4.42, 1.070 mV | model | extracted OTA |
| Smallest and largest offset step | 1.018, 1.029 mV | 0.970, 0.982 mV | 1.062, 1.073 mV | model | extracted OTA |
| Net injection step q a cycle | +0.560 mV | +0.420 mV | +0.843 mV | model | extracted core |
| Hold pedestal p0, its slope p1 and its curvature p2 | -1.72 mV, +0.14%, 0.34 mV/V2 | -1.50 mV, +0.16%, 0.34 mV/V2 | -1.94 mV, +0.12%, 0.32 mV/V2 | model | extracted core |
| Pedestal at the top level after the bottom level, less after itself | 0.0004 LSB | 0.0004 LSB | 0.0007 LSB | model | extracted core |
| Noise of one tester reading, estimated | 303 uV rms | 276 uV rms | 327 uV rms | model | extracted OTA |
| Model minus core at codes 85, 170, 127, 128 and 255 | -0.014, -0.011, -0.019, -0.004, -0.010 | -0.021, -0.015, -0.024, -0.010, -0.007 | -0.009, -0.009, -0.018, +0.002, -0.008 | agree | extracted core |

Over the 16 mismatch samples of the model bench, the pedestal's curvature ran from 0.29e-3 to 0.41e-3 per V2 and its history term from 0.0001 to 0.0013 LSB, against the 0.8e-3 per V2 and 0.02 LSB that a 10-bit version needs.

The trim bench hands the program one exact transistor reading of each of codes 0, 64, 127 and 128 and of code 0 at offset code 8, so the program runs the carry inference that the section on trimming gives the tester. Its ratio codes (-1, 0 and -2) lie within one code of those that the model bench picks from noisy tester readings at the same corners (0, 0 and -2); the D64 inference, printed beside, lands one code higher at every corner, which is why the tester reads code 127. The program's offset line through offset codes 0 and 8 holds at both ends of the range: code 0 at offset codes -12 and +12 lies within 0.010 mV of it (0.003 LSB), since every offset weight is built from one unit device.

The code-0 error before the offset trim is about -1.15 LSB at every corner on the drawn core, where it was -0.07 to +0.13 LSB with the former 10 um hold switch and the schematic phase generator, because the narrow hold switch leaves a negative pedestal (p0 of -1.5 to -1.9 mV). The program trims it at offset code +4, so the offset trim now has 11 codes left on the positive side and 20 on the negative side. Over the 8 samples of the offset bench, the code-0 error before the offset trim ran from -1.87 to -0.63 LSB and the program picked offset codes +2 to +6.

With mismatch, the units' own spread makes the offset steps uneven: over the 16 samples of the model bench the largest step error was 0.056 to 0.362 of a step, against at most 0.010 with nominal devices. The trimmed INL and DNL rows of those samples include it.

The settling benches read OUT at the very edge that ends each phase, so their figures move with the simulator's largest time step, which CI leaves at the 1 ns print step. A run of the settle20 deck at slow_cold with a 0.5 ns largest step, outside CI and before the core was drawn, read 0.294 LSB against 0.262 LSB at 1 ns. Every figure lies far inside the row's 1 LSB.

## Curves

![INL and DNL after both trims at each corner, model](linearity.png)

![DNL before the ratio trim in 16 mismatch samples, model](dnl_untrimmed.png)

![Settling at the end of every phase at 10 MHz, extracted core](settling.png)

![OTA loop gain at each corner, schematic](ota_loop.png)

The curves are drawn by `make plots` (benches/datasheet_plots.py) from the run folders of the CI run of a33e508. The conversion at the top is from the same run's conv bench (schematic).

## Model

model/inistep_model.sv is a real-number SystemVerilog model of the core behind the sequencer's RTL. In phase 2 of each bit cycle it computes

    t = (a·Vbit + (1 - a)·V + (a + b)·Vos[OST] + q + (V - vq)·b1/A + vq/(A·b2)) / (1 + 1/(A·b2))
    V = t - r·(t - V)            (r8 in cycle 8)

and holds VOUT = V + p0 + p1·(V - VCM) + p2·(V - VCM)^2 after cycle 8. The reset cycle sets V to the reset level measured at both trim codes 0, moved by the ratio code's share and the offset code's offset. Its parameters come from block decks on the extracted cells at each corner or mismatch sample, run by the model bench (benches/model_blocks.py and benches/model_*.sp):

| Parameter | Meaning | From |
| --- | --- | --- |
| a at each ratio code | C1/(C1 + C2) | AC runs of the array alone and of the array with its switches and OTA in phase-2 wiring |
| b1, b2 | (C2 + Cx)/(C1 + C2) and (C1 + C2)/(C1 + C2 + Cx) | the same AC runs |
| b | CB/(C1 + C2), plate B's capacitance besides OUT | an AC run of plate B with both of its switches open |
| Vos at offset code 0 | the OTA's offset in the core | a straight line through X against OUT at the ends of phase 1 in the core run, at OUT = vq |
| Vos at the other 31 codes | the offset at code 0 plus the OTA's change from code 0 | operating points of the OTA in unity feedback |
| A, vq | the OTA's DC gain and balanced output | the same OTA deck |
| q | net step that the switches leave in a share | the phase-2 ends of the core run's last conversion, with every other term in place |
| r, r8 | settling residue of cycles 1 to 7 and of cycle 8 | the core run, whose last cycle 8 is held 100 ns |
| p0 | pedestal at the held level | the core run |
| p1, p2 | slope and curvature of the pedestal | five reset cycles of the core's switches and track-and-hold at four levels (bottom, top, top and two middle levels), driven by the core run's phases; the top level held after the bottom against after itself gives the pedestal's history term, which the bench prints |
| reset level | V after the reset cycle | the core run |

The core run converts code 213 in the model bench, and in the agreement bench it converts 213 last, after the codes that it judges. Under mismatch each deck draws its own devices from the sample's seed, so a sample's parameters are a mix of draws: a, b1 and b2 come from one draw of the array (its two AC decks draw it alike), b from another, the offset steps, A and vq from the OTA deck's draw, p1 and p2 from the hold deck's, and the offset at code 0, q, r, r8, p0 and the reset level from the core run's. The mismatch rows of the model therefore judge parts whose blocks come from different dies. The offset at code 0 and the share, which set most of a sample's untrimmed error, each come from one deck.

The model's step at a major carry is larger than the core's. The agreement bench prints the difference across the carry from 127 to 128 as `carry_step_difference_lsb`, which a row of the project's own holds within 0.1 LSB (+0.015, +0.014 and +0.020 LSB at tt, slow_cold and fast_hot in the CI run of a33e508). A design review of commit 1118c36 found 0.041 to 0.046 LSB at the carry from 191 to 192 on the extracted core at tt and slow_cold, so expect the model to overstate the steps at the major carries by about 0.04 LSB.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a conversion is an estimate from .noise. The noise deck runs the schematic OTA in the share phase, with C1 and C2 in its feedback and the hold load on OUT, from 1 kHz to 10 GHz. The estimate then adds the kT/C noise that C1 samples in every cycle (weighted by a squared), weights each cycle's sample by (1 - a) squared for every later cycle, and adds the kT/C noise of the 1 pF hold load. The estimate treats the OTA's low-frequency noise as fresh in every cycle, which overstates it.

| Corner | OTA output noise in the share phase | Estimated output noise of a conversion |
| --- | --- | --- |
| tt | 267 uV rms | 317 uV rms (0.081 LSB) |
| slow_cold | 247 uV rms | 293 uV rms (0.075 LSB) |
| fast_hot | 284 uV rms | 337 uV rms (0.086 LSB) |

These figures come from `make noise` (schematic) on commit e87da2f, outside CI, and no row judges them. The model bench runs the same estimate on the extracted OTA at each corner and mismatch sample in CI, and takes it as the noise of each tester reading: 303, 276 and 327 uV rms at tt, slow_cold and fast_hot in the CI run of a33e508.

## Implementation

Every cell of the core is drawn by a script in layout/, and layout/cdac.py places them and draws the wires between them. The placed core is clean in the kit's DRC and in LVS against cdac as a whole, and each leaf cell is clean in its own configuration.

![Drawn core](cdac.png)

The core is 132.0 um wide and 175.0 um tall, 23,097 um2, as a strip whose narrow side is the OTA beside the array. The OTA and the capacitor array sit side by side at the bottom, with X joined to the OTA's inverting input in TopMetal2 along the array's X bus and OUT brought round from the array's lower bus in Metal4. Above the array a channel of Metal4 tracks carries the array's nets to two rows of switches. X and plate B run only a few um, at the top of that channel and behind a grounded track, beside the X-side, VCM and reset switches. A second channel carries the phases, the trims and the references between the switch rows and the phase generator, with the level shifters above it. Wires run in Metal3 vertically and Metal4 horizontally over cells drawn in Metal1 and Metal2, the supplies run in Metal5 straps into TopMetal1 trunks at the right edge, and every pin is on the top edge except VOUT on the right.

| Cell | Size | Area | Count |
| --- | --- | --- | --- |
| ota | 39.0 x 149.8 um | 5847 um2 | 1 |
| caparray | 91.0 x 68.5 um | 6235 um2 | 1 |
| tgate | 6.4 x 9.3 um | 60 um2 | 15 |
| nonoverlap | 46.0 x 27.2 um | 1251 um2 | 1 |
| levelshift | 11.7 x 10.1 um | 118 um2 | 4 |
| trackhold | 14.6 x 13.8 um | 202 um2 | 1 |
| cdac (placed core) | 132.0 x 175.0 um | 23,097 um2 | |

The core is over the 0.012 mm2 target by 11,100 um2, or 92%. The OTA and the array alone take 12,082 um2. The cells together take 14,900 um2, and the remaining 8,200 um2 are the two routing channels (about 35 um of height across the array's width), the space above the OTA beside the phase generator and level shifters, and the supply straps. The OTA grew from 4118 um2 when its offset-trim sources were rebuilt from 72 instances of one 0.54 by 4.6 um unit (so that the steps are even) and given the sixth bit OST5 that the 10-bit version will use; the 8-bit core ties OST5 to OST4, so its offset codes stay -16 to 15. The OTA's trim rows and wiring channels, and a core that stacks the logic over the OTA's column, are the first places to win area back.

The sizes come from the GDS that `make layout` draws on the commit that this datasheet describes.

![OTA](ota.png) ![Switch](tgate.png) ![Capacitor array](caparray.png) ![Phase generator](nonoverlap.png) ![Level shifter](levelshift.png) ![Track-and-hold](trackhold.png)

signoff can extract the placed core as one flat layout, but a run of the core's benches with cdac listed beside its leaf cells hands the benches only the leaves' netlists. The benches therefore simulate each drawn leaf from its own extraction, and take the core's own wiring from build/core/cdac.spice: layout/wiring.py extracts the placed core hierarchically with Magic and adds each capacitance of the top level's wires to cdac as a capacitor, with a far end in a cell or on a well or the substrate taken to VSS. On commit c3ea62b that netlist holds 482 capacitors, with 2.9 fF of wiring on X, 4.7 fF on plate B, 12.9 fF on plate A and 26.5 fF on OUT.

In the CI run of a33e508, the sequencer went through the kit's stock OpenROAD flow (`flow/flow.py`) at the slow and fast Liberty corners with a 5% derate at 10 MHz. It has 70 cells with 1361 um2 of standard-cell area (17 flip-flops, 10 clock-tree cells and 16 buffers from timing repair, as counted in the CI run of af13e42 on the same RTL and flow settings), placed in a 100 um core because the stock power ring needs one that large. The flow's own LVS step is not run, because it fails as installed.
