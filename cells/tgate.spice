* Transmission gate with dummies
.subckt tgate A B EN ENB VDD VSS

* pass the signal
XMN A EN B VSS sg13_hv_nmos w=4u l=0.45u $ 840 Ohm worst over 0.35 to 1.5 V at slow_cold, the NMOS carries most of the range
XMP A ENB B VDD sg13_hv_pmos w=4u l=0.4u $ same width as the NMOS, so EN and ENB see equal gate loads

* cancel the charge on the A side
* Each dummy takes back half the channel charge of its main device when the switch opens.
XDNA A ENB A VSS sg13_hv_nmos w=2u l=0.45u $ half of XMN
XDPA A EN A VDD sg13_hv_pmos w=2u l=0.4u $ half of XMP

* cancel the charge on the B side
XDNB B ENB B VSS sg13_hv_nmos w=2u l=0.45u $ half of XMN
XDPB B EN B VDD sg13_hv_pmos w=2u l=0.4u $ half of XMP

.ends tgate
