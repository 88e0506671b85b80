Inistep conversion of codes 255 85 0 170 0 with its sequencer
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

* Clock and sequencer reset; conversions start at 150 ns, every 900 ns
VCLK clks 0 pulse(0 {dvdd} 50n 0.3n 0.3n 49.7n 100n)
RCLK clks clk 200
VRSTN rstns 0 pwl(0 0 120n 0 120.3n {dvdd})
RRSTN rstns rstn 200

* Codes 255 85 0 170 0, changed in the middle of each conversion
VEVEN evens 0 pwl(0 {dvdd} 1500n {dvdd} 1500.3n 0)
VODD odds 0 pwl(0 {dvdd} 600n {dvdd} 600.3n 0 2400n 0 2400.3n {dvdd} 3300n {dvdd} 3300.3n 0)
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
save v(vout) v(clk) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(xdut.p1e) v(xdut.p1h) v(xdut.p1l) v(xdut.pr) v(xdut.p2e) v(xdut.p2) v(xdut.trkl)
+ v(xdut.xnov.bitl) v(xdut.xnov.rstl) v(xdut.out) v(xdut.x) i(vvdd)
tran 1n 4.72u
meas tran idd avg i(vvdd) from=1050n to=3750n
let idd_ma = -idd * 1e3
print idd_ma
wrdata conv.dat v(vout) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(xdut.p1e) v(xdut.p1h) v(xdut.p1l) v(xdut.pr) v(xdut.p2e) v(xdut.p2) v(xdut.trkl)
+ v(xdut.xnov.bitl) v(xdut.xnov.rstl) v(xdut.out) v(xdut.x)
.endc
.end
