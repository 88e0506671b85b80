Inistep switch settling, C1 charged through two switches
.include ../cells/tgate.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* supplies and references
VDD vdd 0 {vdd}
VREFH refh 0 1.4
RREFH refh vrefh 50
VVCM cm 0 0.9
RVCM cm vcm 50

* phase edge into the drivers
VPHASE phase 0 pulse(0 {vdd} 5n 0.3n 0.3n 1u 2u)
RPHASE phase e1 200
XMNE1N e1b e1 0 0 sg13_hv_nmos w=1.5u l=0.45u
XMPE1N e1b e1 vdd vdd sg13_hv_pmos w=3u l=0.4u

* drivers of the reference switch, as P1H and P1HB
XMNH enh e1b 0 0 sg13_hv_nmos w=1u l=0.45u
XMPH enh e1b vdd vdd sg13_hv_pmos w=2u l=0.4u
XMNHB enhb e1 0 0 sg13_hv_nmos w=1u l=0.45u
XMPHB enhb e1 vdd vdd sg13_hv_pmos w=2u l=0.4u

* drivers of the VCM switch, as P1E and P1EB
XMNE ene e1b 0 0 sg13_hv_nmos w=1u l=0.45u
XMPE ene e1b vdd vdd sg13_hv_pmos w=2u l=0.4u
XMNEB eneb e1 0 0 sg13_hv_nmos w=1u l=0.45u
XMPEB eneb e1 vdd vdd sg13_hv_pmos w=2u l=0.4u

* switch control wires
CWENH enh 0 18f
CWENHB enhb 0 18f
CWENE ene 0 18f
CWENEB eneb 0 18f

* switches, one on each plate
XSH c1a vrefh enh enhb vdd 0 tgate
XSC c1b vcm ene eneb vdd 0 tgate

* C1 as 16 array units, top plates on plate B
XC1U00 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U01 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U02 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U03 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U04 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U05 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U06 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U07 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U08 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U09 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U10 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U11 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U12 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U13 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U14 c1b c1a cap_cmim w=6.61u l=6.61u
XC1U15 c1b c1a cap_cmim w=6.61u l=6.61u

* plate wires
CWC1A c1a 0 20f
CWC1B c1b 0 20f

* Plate A starts at VREFL and plate B at VCM, held only for the operating point while the switches are open.
.ic v(c1a)=0.4 v(c1b)=0.9

.control
set num_threads=1
echo "running the 40 ns phase and 400 ns of settling"
save v(c1a) v(c1b)
tran 20p 405n
let plate = v(c1a) - v(c1b)
let lsb = 1 / 256

* The phase ends 40 ns after the driver's input edge at 5 ns.
meas tran phase_end find plate at=45n
meas tran settled find plate at=405n
let error = abs(phase_end - settled) / lsb
set settle_error_lsb = $&error

* time constant from the 10 to 90% rise of the 1 V step
meas tran rise_10 when plate=-0.4 rise=1
meas tran rise_90 when plate=0.4 rise=1
let tau_ns = 1e9 * (rise_90 - rise_10) / ln(9)
set tau_ns = $&tau_ns

* settled value against the ideal full-scale 0.5 V
let residue = 1e3 * abs(settled - 0.5)
set settled_offset_mv = $&residue

echo "settle_error_lsb = $settle_error_lsb"
echo "tau_ns = $tau_ns"
echo "settled_offset_mv = $settled_offset_mv"
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
