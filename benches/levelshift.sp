Inistep level shifter delay into the phase generator
.include ../cells/levelshift.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* supplies
VDD vdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* sequencer output driver
VSEQ seq 0 pulse(0 {dvdd} 2n 0.3n 0.3n 9.7n 20n)
RSEQ seq in 200

XDUT in out dvdd vdd 0 levelshift

* RST input of nonoverlap with its latch open
* Of the four inputs, RST drives the most gate, 9.5 um behind its pass gate against 3 um on CLK.
* P2 is held high and phase 1 low, as while the latch is transparent.
VPH2 ph2 0 {vdd}
VE1 e1 0 0
XMNRT rstl ph2 out 0 sg13_hv_nmos w=0.5u l=0.45u
XMPRT rstl 0 out vdd sg13_hv_pmos w=1u l=0.4u
XMNRI rstlb rstl 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMPRI rstlb rstl vdd vdd sg13_hv_pmos w=1u l=0.4u
XMNRK rstl rstlb 0 0 sg13_hv_nmos w=0.3u l=1u
XMPRK rstl rstlb vdd vdd sg13_hv_pmos w=0.3u l=1u
XMNPRBA prb e1 prbx 0 sg13_hv_nmos w=4u l=0.45u
XMNPRBB prbx rstl 0 0 sg13_hv_nmos w=4u l=0.45u
XMPPRBA prb e1 vdd vdd sg13_hv_pmos w=4u l=0.4u
XMPPRBB prb rstl vdd vdd sg13_hv_pmos w=4u l=0.4u

* wire to nonoverlap
CWIRE out 0 10f

.control
set num_threads=1
echo "running one rising and one falling input edge"
save v(in) v(out) v(dvdd) v(vdd)
tran 5p 22n

let in_half = v(dvdd)[0] / 2
let out_half = v(vdd)[0] / 2
meas tran in_rise when v(in)=in_half rise=1
meas tran out_rise when v(out)=out_half rise=1
meas tran in_fall when v(in)=in_half fall=1
meas tran out_fall when v(out)=out_half fall=1
let rise_ns = 1e9 * (out_rise - in_rise)
let fall_ns = 1e9 * (out_fall - in_fall)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
set rise_ns = $&rise_ns
set fall_ns = $&fall_ns
set delay_ns = $&delay_ns

echo "rise_ns = $rise_ns"
echo "fall_ns = $fall_ns"
echo "delay_ns = $delay_ns"
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
