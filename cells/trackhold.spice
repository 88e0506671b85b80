* Output track-and-hold
.subckt trackhold OUT VOUT P2 P2B TRKL VDD VSS

* decode the switch enable
* TRKL settles in phase 1, so EN and ENB switch on the P2 and P2B edges and stay aligned.
XMNTI trklb TRKL VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static during phase 2, minimum drive
XMPTI trklb TRKL VDD VDD sg13_hv_pmos w=1u l=0.4u $ twice the NMOS
XMNNA enb P2 enx VSS sg13_hv_nmos w=1.5u l=0.45u $ stacked, ENB falls within the P2 edge into the small switch
XMNNB enx TRKL VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ as XMNNA
XMPNA enb P2 VDD VDD sg13_hv_pmos w=1.5u l=0.4u $ matches the NAND pull-down; halving the drivers moved p2 by under 1e-5 per V2
XMPNB enb TRKL VDD VDD sg13_hv_pmos w=1.5u l=0.4u $ as XMPNA
XMNRA en P2B VSS VSS sg13_hv_nmos w=1u l=0.45u $ two thirds of the NAND pull-down, EN's load is the lighter
XMNRB en trklb VSS VSS sg13_hv_nmos w=1u l=0.45u $ as XMNRA
XMPRA enp trklb VDD VDD sg13_hv_pmos w=3u l=0.4u $ stacked, EN rises within the P2 edge
XMPRB en P2B enp VDD sg13_hv_pmos w=3u l=0.4u $ as XMPRA

* pass OUT to VOUT
* The switch opens while P2 also opens plate A's switch, which kicks OUT by up to 20 mV. A narrow
* switch keeps VOUT from following that kick, whose shape changes with the level.
XMN OUT en VOUT VSS sg13_hv_nmos w=1.2u l=0.45u $ narrow for a straight pedestal in the core, 2.2 kOhm worst over 0.35 to 1.5 V at slow_cold, 2.2 ns with 1 pF
XMP OUT enb VOUT VDD sg13_hv_pmos w=4u l=0.4u $ carries the top of the range, where the NMOS alone reaches 3 kOhm at 1.5 V at slow_cold

* cancel the channel charge
XDNA OUT enb OUT VSS sg13_hv_nmos w=0.6u l=0.45u $ half of XMN
XDPA OUT en OUT VDD sg13_hv_pmos w=2u l=0.4u $ half of XMP
XDNB VOUT enb VOUT VSS sg13_hv_nmos w=0.6u l=0.45u $ half of XMN
XDPB VOUT en VOUT VDD sg13_hv_pmos w=2u l=0.4u $ half of XMP

.ends trackhold
