# Design failures

Each entry gives what failed, its cause and the fix. Runs named here are schematic runs.

## OTA

**Phase margin 57 degrees at fast_hot.** The first nulling resistor was 1.6 kOhm (rppd, 6 um long). Heat lowers the gm of the second-stage NMOS and the bcs rppd is lower, so the zero fell short of the unity-gain frequency. The resistor was lengthened to 10 um (2.7 kOhm), which gives 69.5 degrees.

**Input-pair drain junction forward biased by 0.27 V.** With the pair's n-well on its tail node, a jump of X from 1.6 V to 0.2 V left the first-stage output above the tail for a few ns. The n-well now goes to VDD.

**Rising slew of 89 V/us with 240 uA in the output current source.** Parasitics on OUT and the gate-drain capacitance of the source, which coupled 15 mV onto IBIAS, slowed the edge. The source was raised to 28 times the reference (290 uA) and the NMOS driver widened to keep its gate voltage equal to the mirror's, for 40 uA more supply current.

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
