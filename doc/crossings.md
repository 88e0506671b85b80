# Crossings of the operating ranges

The signed-off corners pair slow devices with cold, low supply and worst-case passives, and fast devices with hot, high supply and best-case passives. The ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI, with `make crossings` (benches/crossings.py). Every figure on this page comes from that run on the schematic of the cells of commit 355c095, with the kit's corner sections substituted in each deck.

| Crossing | Process | Passives | VDD | DVDD | Temperature | Why |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_3v6 | ss | wcs | 3.6 V | 1.08 V | -40 C | level shifters with the least input drive against the strongest latch |
| ff_hot_3v0 | ff | bcs | 3.0 V | 1.08 V | 85 C | fast and hot at low supply |
| ss_hot_3v0 | ss | wcs | 3.0 V | 1.08 V | 85 C | slowest settling |
| ff_wcs | ff | wcs | 3.3 V | 1.2 V | 27 C | fast devices against slow passives |
| ss_bcs | ss | bcs | 3.3 V | 1.2 V | 27 C | slow devices against fast passives |

## OTA

The ota deck gives the loop gain at the reset feedback factor with the share and hold loads.

| Crossing | DC gain | Phase margin | Unity gain | Offset at code 0 | Trim step | Supply current |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_3v6 | 74.9 dB | 87.3 deg | 79.5 MHz | -4.11 mV | 0.938 mV | 0.390 mA |
| ff_hot_3v0 | 73.3 dB | 69.6 deg | 66.6 MHz | -4.66 mV | 1.104 mV | 0.387 mA |
| ss_hot_3v0 | 74.0 dB | 80.8 deg | 57.7 MHz | -4.72 mV | 1.187 mV | 0.386 mA |
| ff_wcs | 73.8 dB | 84.5 deg | 70.6 MHz | -4.36 mV | 0.986 mV | 0.389 mA |
| ss_bcs | 74.5 dB | 72.1 deg | 72.0 MHz | -4.40 mV | 1.064 mV | 0.388 mA |

The gain and phase margin rows (66 dB, 60 degrees) hold at every crossing. The offset at code 0 is the fixed trim current that cancels the switches' injection, so it is negative by design. The unity-gain frequency at ss_hot_3v0 is 57.7 MHz, below the 60 MHz budget, but the whole-core settling run at that crossing below still settles to 0.07 LSB.

## Switch

The tgate deck charges C1 through two switches in series from a 1 V step.

| Crossing | Time constant | Error at the end of a 40 ns phase |
| --- | --- | --- |
| ss_cold_3v6 | 1.11 ns | below 1e-5 LSB |
| ff_hot_3v0 | 1.59 ns | below 1e-5 LSB |
| ss_hot_3v0 | 2.45 ns | 2.6e-5 LSB |
| ff_wcs | 1.34 ns | below 1e-5 LSB |
| ss_bcs | 1.34 ns | below 1e-5 LSB |

The time constant at ss_hot_3v0 is 2.45 ns, above the 2.2 ns of the budget (1 kOhm a switch), which leaves about 0.07 LSB of a full step at 20 MHz.

## Phase generator, level shifters, latches and track-and-hold

The timing deck runs the level shifters, the NOR generator, its latches and drivers, and the track-and-hold with switch loads.

| Crossing | Gap min | Gap max | Early lead | Shortest phase | Shifter delay | Latch margin | Held error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_3v6 | 1.999 ns | 3.57 ns | 1.20 ns | 46.0 ns | 1.49 ns | 2.05 ns | 1.95 mV |
| ff_hot_3v0 | 3.08 ns | 5.57 ns | 1.96 ns | 44.0 ns | 0.84 ns | 3.08 ns | 1.32 mV |
| ss_hot_3v0 | 3.66 ns | 6.43 ns | 2.20 ns | 43.2 ns | 1.35 ns | 3.69 ns | -0.14 mV |
| ff_wcs | 2.30 ns | 4.18 ns | 1.47 ns | 45.5 ns | 0.64 ns | 2.31 ns | 2.76 mV |
| ss_bcs | 2.77 ns | 4.88 ns | 1.65 ns | 44.8 ns | 0.96 ns | 2.80 ns | 0.86 mV |

No edge was missing at any crossing, every latch margin is above 1 ns, and every level shifter is within its 3 ns. Two budget targets are missed, and neither is a row:
- The shortest non-overlap gap at ss_cold_3v6 is 1.999 ns against the 2 ns target. It is 1 ps short, and no latch margin or phase width at that crossing falls short.
- The largest gap at ss_hot_3v0 is 6.43 ns against the 5 ns target, and at ff_hot_3v0 5.57 ns. The phases stay above 43 ns, so each still has more than the 40 ns that the settling row assumes.

## Whole core at the slowest crossing

The settle deck converts 0, 255, 0 and 170 at 10 MHz against the same codes at 5 MHz.

| Crossing | Settling error | Cycle-8 residue less that of cycles 1 to 7 |
| --- | --- | --- |
| ss_hot_3v0 | 0.073 LSB | 0.27 mV |

The settling row (0.5 LSB) holds. The cycle-8 difference of 0.27 mV is above the plan's 0.1 mV target for the trim inference, and is kept here beside the model's cycle-8 settling term, which the model bench measures at the three CI corners only.
