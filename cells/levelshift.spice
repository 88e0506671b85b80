* Level shifter 1.2 V to VDD
.subckt levelshift IN OUT DVDD VDD VSS

* invert the input on DVDD
XMNI inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u $ light load, only the gate of XMN2
XMPI inb IN DVDD DVDD sg13_hv_pmos w=3u l=0.4u $ 0.36 V overdrive at 1.08 V and -40 C, so wide

* pull down one side
* IN and inb reach only 1.08 V at slow_cold, so these must win against the cross-coupled pair.
XMN1 nset IN VSS VSS sg13_hv_nmos w=4u l=0.45u $ outpulls XMP1 with 1.08 V on the gate and VDD at 3.6 V
XMN2 nreset inb VSS VSS sg13_hv_nmos w=4u l=0.45u $ matches XMN1

* latch the high level
XMP1 nset nreset VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ weak, so the pull-downs flip the latch at low DVDD
XMP2 nreset nset VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ matches XMP1

* buffer the output
XMNO OUT nset VSS VSS sg13_hv_nmos w=4u l=0.45u $ low trip point catches the slow rise of nset, evens out the two delays
XMPO OUT nset VDD VDD sg13_hv_pmos w=2u l=0.4u $ drives the nonoverlap input in well under 1 ns

.ends levelshift
