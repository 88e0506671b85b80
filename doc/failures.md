# Design failures

Each entry gives what failed, its cause and the fix. Runs named here are schematic runs unless they say that the cells were extracted.

## OTA

**Phase margin 57 degrees at fast_hot.** The first nulling resistor was 1.6 kOhm (rppd, 6 um long). Heat lowers the gm of the second-stage NMOS and the bcs rppd is lower, so the zero fell short of the unity-gain frequency. The resistor was lengthened to 10 um (2.7 kOhm), which gives 69.5 degrees.

**Input-pair drain junction forward biased by 0.27 V.** With the pair's n-well on its tail node, a jump of X from 1.6 V to 0.2 V left the first-stage output above the tail for a few ns. The n-well now goes to VDD.

**Rising slew of 89 V/us with 240 uA in the output current source.** Parasitics on OUT and the gate-drain capacitance of the source, which coupled 15 mV onto IBIAS, slowed the edge. The source was raised to 28 times the reference (290 uA) and the NMOS driver widened to keep its gate voltage equal to the mirror's, for 40 uA more supply current.

**Offset trim off centre.** The untrimmed code-0 error was +5 mV, which used a third of the trim range on one side. Widening the fixed trim source from one unit to six moved it by only 2.6 mV, because a fixed unit adds current to one side of the first stage, so it is worth half a code, while a trim code moves a unit from one side to the other. The fixed source now has nine units. The offset bench then read an untrimmed code-0 error of -0.114 LSB at tt on the extracted core.

**Offset trim steps uneven.** In the model's 32-entry offset table the steps between adjacent codes ran from 0.47 to 1.19 mV at tt and from 0.24 to 1.14 mV at slow_cold, and the bits weighed 1.19, 2.17, 4.15, 8.13 and 16.1 mV at tt. The trim sources were scaled by width from 0.54 um at 4 um length, and the narrow-width effect makes the narrowest device stronger per um: one 8.64 um wide device carries 14% less than sixteen 0.54 um ones at the same bias (one-thread operating point, tt, 4.6 um length). Every weight is now built from repeated instances of one 0.54 by 4.6 um unit (1, 2, 4, 8, 16 and 32 units, and 9 in the fixed source), with a sixth bit OST5 of weight -32 that cdac ties to OST4. The model bench's OTA deck then gave a largest step error of 0.0087, 0.0100 and 0.0078 of a step at tt, slow_cold and fast_hot (schematic OTA, runs of the model bench outside CI on commit 66e19cd).

**Loop-gain bench printed nothing.** ngspice does not accept `$&(expression)`, and the operating-point vectors are gone once `ac` has run. Results are now computed with `let` and kept with `set` before they are printed.

## Switches and phases

**Duplicate device in nonoverlap.** Internal nodes `p2` and `p2b` had the names of the ports P2 and P2B (SPICE ignores case), and one driver was defined twice, so ngspice stopped with "device already exists". The internal phase-2 nodes are now `ph2` and `ph2b`.

**Non-overlap gap of 1.75 ns.** The slow edges of the feedback inverters were too fast. XMNF2 and XMPF1 were lengthened, which gives 2.44 to 2.55 ns at the three corners.

**Gap spread expected from short-channel delays.** A 1.5 to 1 spread from slow to fast would have broken the 5 ns upper bound. Long-channel delay elements were used, whose delay barely moves over the corners.

**Timing bench read a 10 ps latch margin.** It compared TRKL with the phase-1 edges, which TRKL follows by design. TRKL is now checked against P2 only.

**Timing bench result moved with the integration method.** Without gear and reltol 1e-4 the held error read 1.0 mV against 2.05 mV. The option line was added to the bench.

## Sequencer

**Flops unknown until the first clock edge.** Icarus sees no falling RSTN edge at time zero under d_cosim, so the asynchronous reset acts only at the first CLK edge. Every deck holds RSTN low across at least one whole clock period.

## Whole DAC

**Operating point failed.** X, M0 and the plates of C1 are reached only through capacitors and open switches, so gmin and source stepping failed and every node read nan. Every simulation now runs with `rshunt=1e12`, which puts 1 TOhm from each node to ground. It moves 1 pF by about 1 uV in a 0.9 us conversion.

**Operating point failed at fast_hot with offset code -6.** The trimmed run of the trim bench stopped with "timestep too small" before its first point, although the same circuit had converged at code 0. With every supply, reference and bias powered at time zero, Newton's method had to find the latch states of nonoverlap and the levels of the floating switch network at once. Every whole-DAC deck now ramps VDD, DVDD, the references, IBIAS and the trim inputs from zero in 20 ns, so the operating point is that of the unpowered circuit, and the circuit powers up before the first clock edge at 50 ns.

**One conversion took 83 s of CPU.** The deck's time step of 50 ps also set ngspice's largest step, and ngspice cuts its truncation tolerance (trtol) from 7 to 1 whenever XSPICE devices such as the sequencer's bridges are present. With a 1 ns step the outputs moved by less than 0.001 LSB and a conversion took 47 s. Setting `xtrtol=7` keeps the analog tolerance, moved the outputs by 0.009 LSB at most, and brought a conversion to 28 s. A looser reltol of 1e-3 instead moved the outputs by 0.016 LSB, which the trim inference would magnify four times, so it was not used. These figures come from the conv deck at tt, converting 255, 85, 0, 170 and 0 in 4.72 us.

## Model

**Injection term read from the opening edge alone.** The first model took q as the step in OUT when the X-side switch opens, about -0.42 mV at tt, and missed the extracted core by about +0.5 mV a cycle. Most of that step is the coupling of the switch's enable lines into X (0.21 fF from EN and 0.51 fF from ENB in the extracted tgate), and the same charge returns when the switch closes again after C1 has joined. The model bench now adds the opening step to the charge from closing the X-side switch and from opening the VCM switch of plate B, taken from a short run of those two switches with the core's own edges. The net q is +0.04 to +0.19 mV a cycle over the corners.

**C2 short by the open reset switch.** The reset switch between X and OUT adds about 0.96 fF across C2 while it is open. C2 and the capacitance on X are now taken from an AC run of the phase-2 wiring of the extracted array and switches, not from the array alone.

**Span 0.2% short against the model.** With the pedestal of a lone track-and-hold, the model put code 85 0.215 LSB above the extracted core at tt. The lone track-and-hold gave a pedestal slope of +0.4 mV/V, while in the core the pedestal falls by about 2 mV/V with level, because plate A's switch opens on the same edge as the hold switch and the X-side switch kicks OUT 2 ns before. p1 and p2 now come from a run of the core's switches and track-and-hold without the phase generator, driven at their gates by the phases copied from the main transient, which holds four levels. Code 85 then agreed within 0.048 LSB at tt.

**Offset step of the OTA, not of the converter.** The model took the output change per offset code from the OTA alone (1.024 mV a code at tt), while the extracted core moved 1.149 mV. In core runs at tt, code 0 moved 9.186 mV from offset code 0 to 8, where the OTA's own offset moved 8.128 mV, 1.130 times as much at codes 0 and 170 and for either sign. Plate B of C1 has 141 fF to nodes other than OUT (an AC run of the extracted array and switches): 81 fF to X and the rest to fixed nodes. It sits on VCM in phase 1 and at X, which is VCM plus the offset, in phase 2, so each share carries (C1 + C_B)/(C1 + C2) of the offset, 1.129 times what C1 alone carries. The model now adds cb = C_B/(C1 + C2) of the offset in every share, from a plate-B AC deck, and takes the offset at each of the 32 codes from the OTA deck, because the steps are uneven (0.79 to 1.19 mV a code at tt).

**Net step from the switch run missed the core by 0.17 mV a share.** With cb in the model, the opening step of the X-side switch, less the offset that plate B's coupling to X shows in it, plus the closing charge from a short run of the two X-side switches driven by the core's own edges, gave q = +0.24 mV at tt. The model's phase-2 ends then ran about 0.04 LSB below the core's from cycle 1 on, at every code and at offset code 8 alike, so the miss was in q and not in the offset. A switch driven by copied edges into fixed capacitors does not leave the charge that it leaves in the core to better than about 0.4 fC. q is now fitted from the phase-2 ends of the held conversion itself (code 213, which no comparison judges), with every other term of the share in place, and the switch run was removed. In the CI run of af13e42, the model's phase-2 ends of the six judged conversions stayed within 0.026 LSB of the core's from cycle 2 on at every corner, read from the agreement bench's core tables with a short script outside CI.

**Offset read in an unsettled reset.** The first fit took the offset as X less VCM at the end of the reset cycle's phase 1. In the model bench's run, whose held conversion is the first after power-up, X was still moving by 1 uV a ns there and read -4.33 mV, where the seventh conversion of the agreement bench read -4.40 mV. The offset now comes from a straight line through X against OUT at the end of phase 1 in cycles 1 to 8, taken at OUT = vq: -4.378 mV at tt in both benches, against -4.380 mV in the OTA deck.

## Trim program

**Ratio code one or two codes high from the pedestal's curvature.** The program inferred C1/(C1 + C2) from codes 0, 64 and 128, whose outputs at 0.4, 0.65 and 0.9 V see the hold pedestal's curvature unequally; at 1.5 to 2.3 mV/V2 that raised the inferred ratio by about 2e-4, one or two ratio codes, at tt and slow_cold. The program now also takes code 127 where it is read, and infers the ratio from the step across the major carry, where codes 127 and 128 lie 4 mV apart and the pedestal is flat. In the model bench at tt the code went from +1 to 0.

**Asked to read again for nearly every part.** The program asked for more readings until the inferred share lay 2 sigma from a ratio-code boundary. Next to a boundary both codes leave nearly the same DNL, so the distance said little about the part's DNL, and over 300 synthetic parts with 0.31 mV rms of noise it asked again for 99.7% of them, 181 readings a part on average, while the first answer already held 0.160 LSB. The program now bounds, over the shares within 2 sigma of the inferred one, how much more DNL the chosen code leaves than the best code there, and asks again only where that bound exceeds 0.1 LSB. The noise is floored at the estimate (0.33 mV), because a tester that quantises to 0.1 mV can read identical repeats and would otherwise claim no spread.

## Drawn cells

**Switch: gaps in the thick oxide and the p+ implant (TGO.b, TGO.e, pSD.b).** Each PCell draws its own ThickGateOx and pSD, which left gaps between the devices of a row and put the tap's active area too close to the oxide edge. One ThickGateOx rectangle now covers both rows and the substrate tap, and one pSD rectangle covers the PMOS row.

**Switch and OTA: n-well enclosure of the n-well tap (NW.e1).** An ntap1 inside thick oxide needs 0.62 um of n-well around it. The switch's tap was moved outside the oxide, where 0.24 um is enough, and the OTA's tap strips have 0.62 um.

**OTA: LVS counted the dummies as devices.** Dummies that shared the outer drain of a row with their gate on the supply were extracted as extra transistors. Tying each dummy's gate to its own drain made LVS match.

**OTA: phase margin of 59.8 degrees at fast_hot, extracted.** With the dummies still on the signal diffusion, the extraction gave each of them the whole net's junction area and their gates loaded stage1 and mirror. The dummies now have diffusion of their own with every terminal on the supply, which gave 65.0 degrees.

**OTA: merged vias, small pads and notches (V1.a, M2.d, M4.d, M1.a, M2.b).** Two IBIAS wires 0.04 um apart merged their vias into one oversized cut, so close wires of one net now share one via. Bare via-stack pads were below the minimum metal area and got Metal2 and Metal4 pads. Thin joins and notches left by those fixes were redrawn as single rectangles.

**Array: smallest cap below the minimum MIM area (MIM.f).** A 1.14 um square cap is 1.2996 um2, under the 1.30 um2 minimum. XCT1 is now 1.14 by 1.15 um.

**Array: shapes off the 5 nm grid.** The cmim PCell centres its Vmim, so a side that is no multiple of 10 nm (1.332, 1.633, 2.331 um) put shapes off grid. The sides are now 1.77, 1.63 and 2.33 um.

**Array: the 0.1% pair was sized for the wrong load on M0.** The pair was sized for about 2 fF on M0, but the open reset switch, a whole tgate, puts 12.4 fF there at tt. The pair was resized to two 1.77 um caps, which gives 0.108% in the extracted array.

**Array: AC bench had no operating point.** M0 has no DC path except the open reset switch, so gmin and source stepping failed. The AC deck sets `rshunt=1e12`, as the whole-DAC decks do.

**Array: 139 fF between C1A and OUT.** Most of it was sidewall coupling between the Metal4 lines of the two nets. Narrower lines spaced 3.2 um apart brought it to 89 fF. It is not part of C1 or C2, because OUT is driven in phase 1 and C1A is shorted to OUT in phase 2, but it loads the OTA in phase 1.

**Array: ratio off by 0.7% in the core although C1 equalled C2.** On the extracted core the trim bench inferred C1/(C1+C2) of 0.4980 to 0.4985 at every corner, where the array's own AC measurement gave 0.50001, so the ratio code sat at the end of its range (-8 at fast_hot) and code 170 read up to 0.71 LSB low. Transients of the readings at tt with one cell extracted at a time put the whole shift in the array, and deleting the array's couplings one kind at a time put it in the 3.8 fF from C1A to X and the 3.8 fF from C1B to OUT. Both weigh like C2 in the charge share: C1A's step onto Vref moves OUT through the C1A-to-X coupling in phase 1, and the C1B-to-OUT coupling carries that OUT into phase 2. The array bench and the step table now count both with C2, and the replica on C1 grew from 2.33 um to 3.3 um to balance them.

**Two drawings at once deleted each other's PCell code.** When the OTA and the level shifter were drawn in parallel, one stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'". The kit's PCell library writes its preprocessed code under fixed names in the temporary folder and deletes it after loading. layout/kit.py now gives each drawing its own temporary folder.

**Level shifter: DVDD tap cut off from the input inverter (LVS, M1.b).** The first layout left one PMOS source of the input inverter on a net of its own, and DRC reported a Metal1 notch beside the DVDD well tap. The Metal1 that joins the tap to the DVDD strap started at 8.30 um while the tap's own Metal1 ends at 8.29 um. The joining Metal1 now starts inside the tap's Metal1.

**Level shifter: VDD well tap too close to the DVDD well (NBL.d).** The ntap1 PCell draws its buried layer 0.24 um around its active area, and the VDD tap started 0.42 um inside the VDD well, only 1.98 um from the DVDD well against 2.2 um. The tap now starts 0.72 um inside the VDD well.

**Phase generator: largest gap over 5 ns on the extracted cell.** The first routed layout passed DRC and LVS, but its extracted gaps ran from 2.79 to 5.84 ns, against 2.21 to 4.65 ns on the schematic, so the largest gap missed at every corner. The gap is the delay of the weak feedback inverters, and the early lead of the delay line adds to it. Removing one net's extracted capacitance at a time at fast_hot gave about 0.12 ns per fF on fb2 and 0.15 ns per fF on fb1b. The tracks beside clkd, clkbd, fb1b and fb2 were kept empty, each feedback inverter was placed beside the gates that it feeds, and the long gates are contacted at the end that faces their driver, which brought the largest gap to 5.06 to 5.16 ns at fast_hot. The early lead was still 2.6 ns, so the delay devices XMND1, XMPD1, XMND2 and XMPD2 were shortened from 1.9 to 1.6 um. The extracted gaps are now 2.35 to 4.63 ns, with the X-side lead at 1.21 ns or more; 1.5 um left only 1.13 ns of lead at slow_cold, and 1.7 um gave a 4.85 ns gap.

**Phase generator: tie inside the PCells' thick oxide (TGO.b), merged vias (V1.b) and Metal1 notches (M1.b).** The nmosHV PCell draws ThickGateOx 0.52 um beyond its active area, which came within 0.09 um of the bottom tie, so the tie and the rows were moved apart. Two vias of one net 0.4 um apart are now merged into one, and jogs are drawn as wide as their landings.

**Phase generator: bench over its CPU budget.** Three clock cycles at a 20 ps step took 18 s at tt. Two cycles give every output an edge, and a 100 ps step moved no edge by more than 2 ps, so the bench takes 5 to 6 s a corner on the extracted cell.

**Track-and-hold: pedestal curved by 1.2e-3 to 1.8e-3 per V2 in the core.** The hold switch's own charge alone bends the other way (about -1.1e-3 per V2 with 500 Ohm at OUT). P2 also opens plate A's switch, which kicks OUT by 10 to 20 mV for about 0.5 ns, and the 10 um switch (180 to 400 Ohm) let VOUT follow that kick until its own EN fell, 0.35 ns later, at an instant that moves with the level. The switch is now 1.2 um NMOS and 4 um PMOS (2.2 kOhm worst at slow_cold), which filters the kick, and the model bench read p2 of 0.12e-3 to 0.25e-3 per V2 in the core (schematic track-and-hold). The NMOS width sets it: at fast_hot 2 um gave 0.69e-3, 1.5 um 0.43e-3 and 1 um 0.21e-3.

**Track-and-hold: last hold of the pedestal deck read unlike the others.** VOUT is read 5 ns after the hold, after the next reset edge has coupled OUT's swing through the open switch into VOUT, and the last cycle had no next reset, so it read about 0.035 mV higher. The hold deck now replays the first 10 ns of one more cycle.

**Track-and-hold: cell-alone pedestal moved with the time step.** At the default trtol of 7 the held values moved by 0.09 mV and p2 by 0.6e-3 per V2 between steps of 50 ps and 2 ps. The cell's bench sets `trtol=1 chgtol=1e-16`, which at 50 ps agrees with the 2 ps result within 2e-5 per V2.

**Track-and-hold: gate contacts under the Metal1 minimum area and off grid.** The kit's single via stack leaves 0.061 um2 of Metal1, and the centres of bridged gates fell on 2.5 nm. Each gate contact has a 0.32 by 0.3 um Metal1 pad, and via centres are rounded to the grid.

## Core

**Switch enables shorted along a row.** The first placement abutted the switch cells at their 6.4 um width, and LVS of the core found RAT0, RAT1, RAT2, PR, PRB and P2EB on one net. Each cell's EN line runs to its left edge at the height where its left neighbour's ENB strap reaches the right edge, so the two touched at every junction. The switches now sit at a 6.8 um pitch, with the rails, well, buried layer and thick oxide drawn across each row.

**Trim lines coupled to X in the lower channel.** With every array net on one Metal4 track in the channel above the array, the ratio-bit bench read 0.224% at tt against a limit of 0.05%, because the extracted wiring put 2.8 fF between the T3 and X tracks and 0.7 fF between T0 and X over 60 um of parallel run. That charge moves with the trim bits like a larger trim unit. The X-side, VCM and reset switches now sit beside a TopMetal2 riser from the X bus and a TopMetal1 riser from plate B, so X and plate B run only a few um at the top of the channel, behind a grounded track. X then carried 2.9 fF of wiring and the bench read 0.018% (schematic track-and-hold, runs outside CI).

**X shorted to VSS through a pad under the switch row.** LVS of the core merged X with VSS after the X track moved to the top of the channel. The Metal5 pad of the via stack on the X riser overlapped the Metal5 strap of the first switch row's VSS rail. Both switch rows moved up by 1.6 um.

**Extracted phase generator 20% slower.** With nonoverlap and levelshift taken from their extractions, the ratio-bit bench at tt took 68.8 s of CPU against 54.8 s for the schematic cells in a run beside it. The extraction had 140 devices where the schematic has 96, because each wide device is drawn as fingers. layout/reduce.py now merges their parallel fingers too, which gave 59.3 s against 62.1 s.

**Swapped-RAT fault no longer caught.** In the first CI run with the drawn core, RAT0 and RAT2 swapped on cdac's subcircuit line passed the ratio-bit row, because the fault run patched cells/cdac.spice while the extracted benches take cdac from build/core/cdac.spice, which had been built before the patch. The fault now rebuilds that netlist (`build = "make core"`), and the row then read 0.31 to 0.33% against 0.05%.

## Benches

**Two runs of one sample differed by 0.14 LSB on the extracted core.** The offset bench converts code 0 at offset code 0 in two transients and requires them to agree. With the extracted cells they differed by 0.54 mV, although the decks were identical up to the point that was read. The command benches' own ngspice runs did not set `num_threads=1`, so the parallel model evaluation changed results at round-off level, and the hold transient amplified that. Every command bench now sets one thread. Run outside the bench that way, the two transients held the same output to 1 uV.

**Step-table check from code-128 spans missed by 0.05%.** To save two conversions, the trim bench inferred the ratio at the toggled codes from the span of code 128 over code 0 alone, scaled by the inferred ratio at code 0. At tt the C2 change at ratio code +5 then read 0.050% short of the step table, where the inference from codes 0, 64 and 128 had read 0.004%, so the span also moves a little with the ratio code. The bench reads codes 0, 64 and 128 at each toggled code again.

**Settling bench counted a reset cycle during reset.** After the 5 MHz reference was moved behind the fast conversions, the fast clock had a second rising edge while RSTN was still low. The sequencer was already driving RST, so a reset phase appeared 100 ns before the first conversion, and the post script stopped with "the conversion from 205.5 ns has 2 phase ends". RSTN is now released before the first rising edge after the sequencer has taken its reset values (190 ns at 10 MHz, 140 ns at 20 MHz).

**CI over its CPU budget.** At 166 CPU-minutes on a fresh clone, CI was over the 160 allowed, almost all in whole-core transients: the trim bench ran 15 conversions and the offset bench 4, each in two transients, because a trim code found from readings could only be set in a new run. Both now run one ngspice session through a pipe, pause the transient in the reset cycle of the conversion whose trim changes, read the outputs so far, and alter the trim sources there, where they move only the reset level (weighted by 1/256 at the output). The trim bench checks the ratio switches at ratio code -1, whose switch code 7 toggles every bit against code 0's 8, so the readings at code 0 serve both, and it converts 10 codes; the offset bench converts 3.

**Ratio-switch check blind to swapped low bits.** The trim bench weighed C2 at ratio code -1 against code 0 only, switch codes 0111 and 1000, which read the same whatever the order of RAT0, RAT1 and RAT2 on cdac's subcircuit line. With RAT0 and RAT2 swapped the check missed by 0.000%, while C2 was wrong by up to 0.30% at other codes. The ratio-bit bench now weighs each bit alone on the extracted core.

**Toggled-code check from code 128 alone missed by 0.1%.** To save conversions, the trim bench first inferred the share at ratio code -1 from code 128 there and code 0 at ratio code 0, and then from codes 0 and 128 both at -1. The C2 change missed the step table by +0.107% and then by -0.052% at tt, because the span from 0 to 128 carries the unequal injection of the VREFH and VREFL switches, which moves a little with the ratio code, as the code-128 spans of the earlier check did. The bench converts codes 0, 64 and 128 at ratio code -1 again, and the differences of the three cancel that injection.

**CI over its CPU budget on a slower machine.** At 140.7 CPU-minutes on another machine, CI was over its 130, and every bench ran 30 to 55% above the README's table. Most of the time is in transients of the extracted core, where ngspice spends about 85% of its time evaluating the PSP devices. Three cuts were tried, none of which drops a row, corner or sample. First, layout/reduce.py merges parallel fingers of one size into one device with their count as ng (37 devices in the OTA as then drawn, 42 since its trim sources are built from units, and 6 in the switch), which took the ratio-bit bench at tt from 58 s to 40 s of CPU on a machine that ran these benches about 1.75 times faster than the one that found the overrun; kept. Second, KLU (`.option klu`) cut the CPU time of a whole-DAC transient by 6 to 18%: on the slower machine at tt, with the drawn cells extracted, one conversion took 40 s against 49 s, the trim bench 442 s against 471 s with its codes within 0.004 LSB, and the settling bench 253 s against 281 s; kept. Third, a largest time step of 10 ns, instead of the 1 ns that the print step sets, cut a further 14 to 20% at tt, but in CI two of the eight offset samples stopped with 'Timestep too small' some 350 ns after the trim was changed in the paused session (a replay of sample 4 failed the same way with or without KLU, and ran past that point with the 1 ns step), and the model bench's core run at fast_hot sampled the tail of cycle 8 so coarsely that the fit refused it (-5.1 uV, then +25.4 uV). The settling figures moved with the step as well: settle20 at slow_cold read 0.220 LSB with 10 ns, 0.262 LSB with 1 ns and 0.294 LSB with 0.5 ns, because the bench reads OUT at the very edge that ends each phase. The 10 ns step was dropped. CI then took 120.5 CPU-minutes (22 min 41 s on 8 cores) in the CI run of e87da2f and 121.9 in that of 3ddf95a, so the budget of 100 CPU-minutes is not met and the pending list says so. The same trim deck, with the 10 ns step, took 380 s of CPU at tt in one run and 481 s in a CI run an hour later, with identical figures, so a reading here varies by a quarter from run to run. A reltol of 2e-4 moved one conversion's output by 23 uV and was not used; itl4, maxord and bypass changed nothing, and the trapezoidal method failed on the core.
