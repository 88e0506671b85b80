Inistep settling at 20 MHz against a 5 MHz reference
.include ../cells/cdac.spice
.include ../cells/ota.spice
.include ../cells/tgate.spice
.include ../cells/caparray.spice
.include ../cells/nonoverlap.spice
.include ../cells/levelshift.spice
.include ../cells/trackhold.spice
.include sequencer.inc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* Supplies, ramped so that the operating point is the unpowered one
VVDD vdd 0 pwl(0 0 20n {vdd})
VDVDD dvdd 0 pwl(0 0 20n {dvdd})

* References through the chip's distribution
VREFH refh 0 pwl(0 0 20n 1.4)
RREFH refh vrefh 50
CREFH vrefh 0 20p
VREFL refl 0 pwl(0 0 20n 0.4)
RREFL refl vrefl 50
CREFL vrefl 0 20p
VVCM cm 0 pwl(0 0 20n 0.9)
RVCM cm vcm 50
CVCM vcm 0 20p
IBIAS ibias 0 pwl(0 0 20n 10u)
RBIAS ibias 0 10Meg

* Clock at 5 MHz for the reference, then 20 MHz from 7.5 us
VREF5 c5 0 pulse(0 {dvdd} 100n 0.3n 0.3n 99.7n 200n)
VFAST cf 0 pulse(0 {dvdd} 7500n 0.3n 0.3n 24.7n 50n)
BCLK clks 0 v = time < 7450n ? v(c5) : v(cf)
RCLK clks clk 200
VRSTN rstns 0 pwl(0 0 240n 0 240.3n {dvdd})
RRSTN rstns rstn 200

* Codes 0 255 0 170 in each section, changed in the middle of each conversion
VEVEN evens 0 pwl(0 0 1200n 0 1200.3n {dvdd} 3000n {dvdd} 3000.3n 0 7725n 0 7725.3n {dvdd} 8175n {dvdd} 8175.3n 0)
VODD odds 0 pwl(0 0 1200n 0 1200.3n {dvdd} 3000n {dvdd} 3000.3n 0 4800n 0 4800.3n {dvdd} 6600n {dvdd} 6600.3n 0
+ 7725n 0 7725.3n {dvdd} 8175n {dvdd} 8175.3n 0 8625n 0 8625.3n {dvdd})
RDIN0 evens din0 200
RDIN2 evens din2 200
RDIN4 evens din4 200
RDIN6 evens din6 200
RDIN1 odds din1 200
RDIN3 odds din3 200
RDIN5 odds din5 200
RDIN7 odds din7 200

* Trim codes at 0
ROST4 ost4 0 1k
ROST3 ost3 0 1k
ROST2 ost2 0 1k
ROST1 ost1 0 1k
ROST0 ost0 0 1k
RRAT3 rat3 0 1k
RRAT2 rat2 0 1k
RRAT1 rat1 0 1k
RRAT0 rat0 0 1k

XSEQ clk rstn din7 din6 din5 din4 din3 din2 din1 din0 bit rst trk done dvdd 0 sequencer
XDUT clk bit rst trk ost4 ost3 ost2 ost1 ost0 rat3 rat2 rat1 rat0 vrefh vrefl vcm ibias vout dvdd vdd 0 cdac

* Column buffer input
CLOAD vout 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(xdut.out) v(xdut.pr) v(xdut.p1e) v(xdut.p2e) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
tran 1n 9320n
wrdata settle.dat v(xdut.out) v(xdut.pr) v(xdut.p1e) v(xdut.p2e) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
.endc
.end
