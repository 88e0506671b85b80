Inistep conversion of codes 255 85 0 170 0 with its sequencer
.include dac_cells.inc
.include sequencer.inc
.include dac_bench.inc
.include dac_codes.inc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* Clock and sequencer reset; conversions start at 150 ns, every 900 ns
VCLK clks 0 pulse(0 {dvdd} 50n 0.3n 0.3n 49.7n 100n)
RCLK clks clk 200
VRSTN rstns 0 pwl(0 0 120n 0 120.3n {dvdd})
RRSTN rstns rstn 200

* Codes 255 85 0 170 0, changed in the middle of each conversion
VEVEN evens 0 pwl(0 {dvdd} 1500n {dvdd} 1500.3n 0)
VODD odds 0 pwl(0 {dvdd} 600n {dvdd} 600.3n 0 2400n 0 2400.3n {dvdd} 3300n {dvdd} 3300.3n 0)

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
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
