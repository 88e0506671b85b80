Inistep track-and-hold pedestal, cell alone
.include ../cells/trackhold.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* Tighter truncation error than the default, because at trtol=7 the held values moved by 0.09 mV
* and p2 by 0.6e-3 per V2 between steps of 50 ps and 2 ps.
.option trtol=1 chgtol=1e-16

VDD vdd 0 {vdd}

* OTA output
* In phase 2 the OTA holds OUT with C1 and C2 in feedback (beta about 0.9). An AC run of cells/ota.spice
* in that loop at tt gives a closed-loop output impedance of 10 Ohm at 1 MHz, 400 Ohm at 100 MHz and
* 530 to 670 Ohm from 300 MHz to 1 GHz, where the switch's sub-nanosecond edge lies, because the loop
* no longer acts there. 500 Ohm stands for it.
VLEVEL level 0 pwl(0 0.4 40n 0.4 40.5n 0.65 80n 0.65 80.5n 0.9 120n 0.9 120.5n 1.15 160n 1.15 160.5n 1.4)
ROUT level out 500

* Gate inputs
* TRKL rises before phase 2 and falls after the hold, as the core latches it. P2 and P2B switch in
* 0.3 ns with P2B 0.1 ns behind, as the core's phase drivers give them at tt.
VTRKL trkls 0 pulse(0 {vdd} 1n 0.3n 0.3n 36.7n 40n)
RTRKL trkls trkl 10
VP2 p2s 0 pulse(0 {vdd} 5n 0.3n 0.3n 24.7n 40n)
RP2 p2s p2 10
VP2B p2bs 0 pulse({vdd} 0 5.1n 0.3n 0.3n 24.7n 40n)
RP2B p2bs p2b 10

* Column buffer input
XDUT out vout p2 p2b trkl vdd 0 trackhold
CHOLD vout 0 1p

.control
set num_threads=1
echo "running five holds from 0.4 to 1.4 V"
save v(vout)
tran 50p 200n

* held value 5 ns after each hold at 30 ns into its 40 ns cycle
meas tran held0 find v(vout) at=35n
meas tran held1 find v(vout) at=75n
meas tran held2 find v(vout) at=115n
meas tran held3 find v(vout) at=155n
meas tran held4 find v(vout) at=195n

* Fit the pedestal about VCM by least squares. The levels are symmetric about 0.9 V, so the sums of
* odd powers of x vanish and the quadratic term has this closed form.
let x = vector(5) * 0.25 - 0.5
let y = vector(5)
let y[0] = held0 - 0.4
let y[1] = held1 - 0.65
let y[2] = held2 - 0.9
let y[3] = held3 - 1.15
let y[4] = held4 - 1.4
let curvature = (mean(x * x * y) - mean(x * x) * mean(y)) / (mean(x * x * x * x) - mean(x * x) * mean(x * x))
let slope = mean(x * y) / mean(x * x)
let offset = 1e3 * (mean(y) - curvature * mean(x * x))
let spread = 1e3 * (vecmax(y) - vecmin(y))
set pedestal_curvature = $&curvature
set pedestal_slope = $&slope
set pedestal_mv = $&offset
set pedestal_spread_mv = $&spread

echo "pedestal_curvature = $pedestal_curvature"
echo "pedestal_slope = $pedestal_slope"
echo "pedestal_mv = $pedestal_mv"
echo "pedestal_spread_mv = $pedestal_spread_mv"
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
