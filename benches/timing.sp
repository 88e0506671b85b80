* Phase timing of the switch drive chain
.include ../cells/tgate.spice
.include ../cells/levelshift.spice
.include ../cells/nonoverlap.spice
.include ../cells/trackhold.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* feed each block from its own supply
VVDD vdd 0 {vdd}
VVDDLS vddls 0 {vdd}
VVDDNOV vddnov 0 {vdd}
VVDDTH vddth 0 {vdd}
VDVDD dvdd 0 {dvdd}
VVCM vcm 0 0.9
VVREFH vrefh 0 1.4
VVREFL vrefl 0 0.4

* drive the sequencer outputs at DVDD level
* The window covers cycle 9 (TRK high), the reset cycle and two bit cycles. BIT is high in the reset cycle to show that RST forces P1L.
VCLK clksrc 0 pulse(0 {dvdd} 50n 0.3n 0.3n 49.7n 100n)
VBIT bitsrc 0 pwl(0 0 100.5n 0 100.8n {dvdd} 200.5n {dvdd} 200.8n 0 300.5n 0 300.8n {dvdd})
VRST rstsrc 0 pwl(0 0 100.5n 0 100.8n {dvdd} 200.5n {dvdd} 200.8n 0)
VTRK trksrc 0 pwl(0 0 50.5n 0 50.8n {dvdd} 150.5n {dvdd} 150.8n 0)
RCLK clksrc clkin 200
RBIT bitsrc bitin 200
RRST rstsrc rstin 200
RTRK trksrc trkin 200

* shift the levels
XLSCLK clkin clkhv dvdd vddls 0 levelshift
XLSBIT bitin bithv dvdd vddls 0 levelshift
XLSRST rstin rsthv dvdd vddls 0 levelshift
XLSTRK trkin trkhv dvdd vddls 0 levelshift

* generate the phases
XNOV clkhv bithv rsthv trkhv p1e p1eb p1h p1hb p1l p1lb p2e p2eb p2 p2b pr prb trkl vddnov 0 nonoverlap

* load the phases with switches and wire
XS1E vcm xside p1e p1eb vdd 0 tgate
XS1H vrefh aside p1h p1hb vdd 0 tgate
XS1L vrefl aside p1l p1lb vdd 0 tgate
XS2E xside xnode p2e p2eb vdd 0 tgate
XS2 aside out p2 p2b vdd 0 tgate
XSRA vcm xnode pr prb vdd 0 tgate
XSRB vcm mnode pr prb vdd 0 tgate
CAS aside 0 1p
CXS xside 0 1p
CXN xnode 0 0.5p
CMN mnode 0 0.5p
CW1E p1e 0 20f
CW1EB p1eb 0 20f
CW1H p1h 0 20f
CW1HB p1hb 0 20f
CW1L p1l 0 20f
CW1LB p1lb 0 20f
CW2E p2e 0 20f
CW2EB p2eb 0 20f
CW2 p2 0 20f
CW2B p2b 0 20f
CWR pr 0 20f
CWRB prb 0 20f

* hold a slowly moving OUT
VOUT outsrc 0 pwl(0 0.5 400n 1.3)
ROUT outsrc out 100
XTH out vout p2 p2b trkl vddth 0 trackhold
CVOUT vout 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(p1e) v(p1eb) v(p1h) v(p1hb) v(p1l) v(p1lb) v(pr) v(prb)
+ v(p2e) v(p2eb) v(p2) v(p2b) v(xth.en) v(xth.enb) v(trkl) v(xnov.bitl) v(xnov.rstl)
+ v(clkin) v(bitin) v(rstin) v(trkin) v(clkhv) v(bithv) v(rsthv) v(trkhv) v(out) v(vout)
tran 0.1n 400n
wrdata timing.dat v(p1e) v(p1eb) v(p1h) v(p1hb) v(p1l) v(p1lb) v(pr) v(prb)
+ v(p2e) v(p2eb) v(p2) v(p2b) v(xth.en) v(xth.enb) v(trkl) v(xnov.bitl) v(xnov.rstl)
+ v(clkin) v(bitin) v(rstin) v(trkin) v(clkhv) v(bithv) v(rsthv) v(trkhv) v(out) v(vout)
* CPU time of the analyses, for the CI log
rusage time
.endc

.end
