Inistep conversions with the clock held after the last one

* Models, cells, core, sequencer and bench circuit, with the clock, reset and codes of this run.
* The clock is held low after the last cycle 8 and released at the time given as release.
.include head.inc

* Trim inputs, with the codes of each conversion
.include trims.inc

.tran 1n {release + 12n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.out) v(xdut.trkl) v(xdut.x)
+ v(xdut.pr) v(xdut.prb) v(xdut.p1e) v(xdut.p1eb) v(xdut.p1h) v(xdut.p1hb)
+ v(xdut.p1l) v(xdut.p1lb) v(xdut.p2e) v(xdut.p2eb) v(xdut.p2) v(xdut.p2b)
+ v(din7) v(din6) v(din5) v(din4) v(din3) v(din2) v(din1) v(din0)
run
wrdata core.dat v(vout) v(xdut.out) v(xdut.trkl) v(xdut.x)
+ v(xdut.pr) v(xdut.prb) v(xdut.p1e) v(xdut.p1eb) v(xdut.p1h) v(xdut.p1hb)
+ v(xdut.p1l) v(xdut.p1lb) v(xdut.p2e) v(xdut.p2eb) v(xdut.p2) v(xdut.p2b)
+ v(din7) v(din6) v(din5) v(din4) v(din3) v(din2) v(din1) v(din0)
.endc
.end
