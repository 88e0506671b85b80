* Output track-and-hold
.subckt trackhold OUT VOUT P2 P2B TRKL VDD VSS

* decode the switch enable
* TRKL settles in phase 1, so EN and ENB switch on the P2 and P2B edges and stay aligned.
XMNTI trklb TRKL VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static during phase 2, minimum drive
XMPTI trklb TRKL VDD VDD sg13_hv_pmos w=1u l=0.4u $ twice the NMOS
XMNNA enb P2 enx VSS sg13_hv_nmos w=3u l=0.45u $ stacked, fast fall of ENB into about 50 fF
XMNNB enx TRKL VSS VSS sg13_hv_nmos w=3u l=0.45u $ as XMNNA
XMPNA enb P2 VDD VDD sg13_hv_pmos w=3u l=0.4u $ matches the NOR pull-up
XMPNB enb TRKL VDD VDD sg13_hv_pmos w=3u l=0.4u $ as XMPNA
XMNRA en P2B VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ matches the NAND pull-down
XMNRB en trklb VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ as XMNRA
XMPRA enp trklb VDD VDD sg13_hv_pmos w=6u l=0.4u $ stacked, fast rise of EN into about 50 fF
XMPRB en P2B enp VDD sg13_hv_pmos w=6u l=0.4u $ as XMPRA

* pass OUT to VOUT
XMN OUT en VOUT VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ 355 Ohm worst over 0.35 to 1.5 V at slow_cold, 0.36 ns with 1 pF
XMP OUT enb VOUT VDD sg13_hv_pmos w=10u l=0.4u ng=2 $ same width as the NMOS

* cancel the channel charge
XDNA OUT enb OUT VSS sg13_hv_nmos w=5u l=0.45u $ half of XMN
XDPA OUT en OUT VDD sg13_hv_pmos w=5u l=0.4u $ half of XMP
XDNB VOUT enb VOUT VSS sg13_hv_nmos w=5u l=0.45u $ half of XMN
XDPB VOUT en VOUT VDD sg13_hv_pmos w=5u l=0.4u $ half of XMP

.ends trackhold
