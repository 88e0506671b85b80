* OTA loop gain, offset and trim testbench
.include ../cells/ota.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 0.9
RINP cm inp 100
IBIAS ibias 0 10u
RSHUNT ibias 0 10meg

* trim bits
VOST4 bit4 0 0
VOST3 bit3 0 0
VOST2 bit2 0 0
VOST1 bit1 0 0
VOST0 bit0 0 0
ROST4 bit4 ost4 1k
ROST3 bit3 ost3 1k
ROST2 bit2 ost2 1k
ROST1 bit1 ost1 1k
ROST0 bit0 ost0 1k

XDUT inp inn out ibias ost4 ost4 ost3 ost2 ost1 ost0 vdd 0 ota

* share phase and track-and-hold load
RHOLD out hold 300
CHOLD hold 0 1p
CSHARE out 0 0.55p
CWIRE out 0 50f
CX inn 0 0.25p

* The loop is opened for AC only, so OUT no longer sees the 0.25 pF on INN.
* A copy of it is placed on OUT to keep the load of the closed loop.
CXCOPY out 0 0.25p

* loop break
LBREAK out inn 1G
CINJECT inject inn 1
VINJECT inject 0 dc 0 ac 1

.control
* operating point at code 0
echo "running the operating point at trim code 0"
op
let offset = 1000 * (v(out) - v(inp))
let idd = -1000 * i(vdd)
let supply = v(vdd)
set offset_mv = $&offset
set idd_ma = $&idd
set supply = $&supply

* loop gain
echo "running the loop gain"
ac dec 40 10 10g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata ota_loop.dat loop_db loop_deg
meas ac gain_10hz find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let margin = 180 + phase_deg
let ugf = ugf_hz / 1e6
set gain_db = $&gain_10hz
set pm_deg = $&margin
set ugf_mhz = $&ugf

* offset at codes +15 and -16
echo "running trim codes +15 and -16"
alter VOST3 dc=$supply
alter VOST2 dc=$supply
alter VOST1 dc=$supply
alter VOST0 dc=$supply
op
let high = 1000 * (v(out) - v(inp))
set high_mv = $&high
alter VOST4 dc=$supply
alter VOST3 dc=0
alter VOST2 dc=0
alter VOST1 dc=0
alter VOST0 dc=0
op
let step = ($high_mv - 1000 * (v(out) - v(inp))) / 31
set trim_step_mv = $&step

echo "gain_db = $gain_db"
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "offset_mv = $offset_mv"
echo "trim_step_mv = $trim_step_mv"
echo "idd_ma = $idd_ma"
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
