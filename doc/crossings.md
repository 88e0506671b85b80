# Crossings of the operating ranges

The signed-off corners pair slow devices with cold, low supply and worst-case passives, and fast devices with hot, high supply and best-case passives. The ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI, with `make crossings` (benches/crossings.py). Every figure on this page comes from that run on commit c3ea62b. Each deck was given the drawn netlists in place of the schematics: the extracted cells with their parallel fingers merged, the extracted array, and for the settling run the core netlist with the wiring extracted from the drawn core. The kit's corner sections were substituted in each deck.

| Crossing | Process | Passives | VDD | DVDD | Temperature | Why |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_3v6 | ss | wcs | 3.6 V | 1.08 V | -40 C | level shifters with the least input drive against the strongest latch |
| ff_hot_3v0 | ff | bcs | 3.0 V | 1.08 V | 85 C | fast and hot at low supply |
| ss_hot_3v0 | ss | wcs | 3.0 V | 1.08 V | 85 C | slowest settling |
| ff_wcs | ff | wcs | 3.3 V | 1.2 V | 27 C | fast devices against slow passives |
| ss_bcs | ss | bcs | 3.3 V | 1.2 V | 27 C | slow devices against fast passives |

## OTA

The ota deck gives the loop gain of the extracted OTA at the reset feedback factor with the share and hold loads.

| Crossing | DC gain | Phase margin | Unity gain | Offset at code 0 | Trim step | Supply current |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_3v6 | 74.6 dB | 80.5 deg | 75.7 MHz | -4.12 mV | 0.995 mV | 0.395 mA |
| ff_hot_3v0 | 73.0 dB | 63.8 deg | 62.8 MHz | -4.39 mV | 1.063 mV | 0.392 mA |
| ss_hot_3v0 | 73.7 dB | 74.6 deg | 55.1 MHz | -4.41 mV | 1.138 mV | 0.391 mA |
| ff_wcs | 73.6 dB | 78.2 deg | 67.3 MHz | -4.22 mV | 0.990 mV | 0.394 mA |
| ss_bcs | 74.2 dB | 65.9 deg | 67.9 MHz | -4.24 mV | 1.062 mV | 0.393 mA |

The gain and phase margin rows (66 dB, 60 degrees) hold at every crossing. The offset at code 0 is the fixed trim current that cancels the switches' injection, so it is negative by design. The unity-gain frequency at ss_hot_3v0 is 55.1 MHz, below the 60 MHz budget, but the whole-core settling run at that crossing below still settles to 0.031 LSB.

## Switch

The tgate deck charges C1 through two extracted switches in series from a 1 V step.

| Crossing | Time constant | Error at the end of a 40 ns phase |
| --- | --- | --- |
| ss_cold_3v6 | 1.11 ns | below 1e-5 LSB |
| ff_hot_3v0 | 1.60 ns | below 1e-5 LSB |
| ss_hot_3v0 | 2.47 ns | 2.6e-5 LSB |
| ff_wcs | 1.36 ns | below 1e-5 LSB |
| ss_bcs | 1.35 ns | below 1e-5 LSB |

The time constant at ss_hot_3v0 is 2.47 ns, above the 2.2 ns of the budget (1 kOhm a switch), which leaves about 0.07 LSB of a full step at 20 MHz.

## Phase generator

The nonoverlap deck runs the extracted phase generator alone with its switch and wire loads, through a reset cycle and a bit cycle.

| Crossing | Gap min | Gap max | Early lead |
| --- | --- | --- | --- |
| ss_cold_3v6 | 1.94 ns | 3.76 ns | 1.01 ns |
| ff_hot_3v0 | 2.97 ns | 5.56 ns | 1.62 ns |
| ss_hot_3v0 | 3.60 ns | 6.69 ns | 1.85 ns |
| ff_wcs | 2.19 ns | 4.18 ns | 1.21 ns |
| ss_bcs | 2.70 ns | 5.10 ns | 1.39 ns |

## Level shifter

The levelshift deck drives the extracted level shifter into the RST input's load.

| Crossing | Rising delay | Falling delay |
| --- | --- | --- |
| ss_cold_3v6 | 0.90 ns | 1.63 ns |
| ff_hot_3v0 | 0.56 ns | 0.98 ns |
| ss_hot_3v0 | 0.96 ns | 1.60 ns |
| ff_wcs | 0.40 ns | 0.75 ns |
| ss_bcs | 0.60 ns | 1.14 ns |

Every delay is within the 3 ns of the plan.

## Track-and-hold

The trackhold deck holds five levels from 0.4 to 1.4 V on 1 pF, with OUT driven through 500 Ohm.

| Crossing | Pedestal curvature p2 | Pedestal at 0.9 V | Spread of the pedestal over the levels |
| --- | --- | --- | --- |
| ss_cold_3v6 | -0.05e-3 per V2 | 1.39 mV | 0.066 mV |
| ff_hot_3v0 | +0.24e-3 per V2 | 1.15 mV | 0.090 mV |
| ss_hot_3v0 | -0.26e-3 per V2 | 0.99 mV | 0.436 mV |
| ff_wcs | +0.11e-3 per V2 | 1.35 mV | 0.075 mV |
| ss_bcs | -0.02e-3 per V2 | 1.24 mV | 0.030 mV |

The curvature stays within the 0.8e-3 per V2 of the cell's row at every crossing.

## Phases, latches and hold together

The timing deck runs the extracted level shifters, the phase generator, its latches and drivers, and the track-and-hold with switch loads.

| Crossing | Gap min | Gap max | Early lead | Shortest phase | Shifter delay | Latch margin | Held error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_3v6 | 1.96 ns | 3.75 ns | 1.08 ns | 45.9 ns | 1.58 ns | 2.22 ns | 2.99 mV |
| ff_hot_3v0 | 3.30 ns | 5.57 ns | 1.69 ns | 44.2 ns | 0.94 ns | 3.38 ns | -0.54 mV |
| ss_hot_3v0 | 3.74 ns | 6.69 ns | 1.95 ns | 43.2 ns | 1.54 ns | 4.16 ns | -2.72 mV |
| ff_wcs | 2.45 ns | 4.18 ns | 1.27 ns | 45.6 ns | 0.72 ns | 2.54 ns | 2.62 mV |
| ss_bcs | 2.75 ns | 5.09 ns | 1.47 ns | 44.8 ns | 1.10 ns | 3.08 ns | 0.12 mV |

No edge was missing at any crossing, every latch margin is above 1 ns, and every level shifter is within its 3 ns. Three budget targets are missed at crossings, and none is a row:
- The shortest non-overlap gap at ss_cold_3v6 is 1.94 ns on the cell alone and 1.96 ns in the timing deck, against the 2 ns target. No latch margin or phase width at that crossing falls short.
- The largest gap at ss_hot_3v0 is 6.69 ns against the 5 ns target, and at ff_hot_3v0 5.57 ns. The phases stay above 43 ns, so each still has more than the 40 ns that the settling row assumes.
- The early lead at ss_cold_3v6 is 1.01 ns on the cell alone, just above the 1 ns floor.

## Whole core at the slowest crossing

The settle deck converts 0, 255, 0 and 170 at 10 MHz against the same codes at 5 MHz, on the drawn core.

| Crossing | Settling error | Cycle-8 residue less that of cycles 1 to 7 |
| --- | --- | --- |
| ss_hot_3v0 | 0.031 LSB | 0.098 mV |

The settling row (0.5 LSB) holds, and the cycle-8 difference is within the plan's 0.1 mV target for the trim inference.
