* Two-phase non-overlap generator
.subckt nonoverlap CLK BIT RST TRK P1E P1EB P1H P1HB P1L P1LB P2E P2EB P2 P2B PR PRB TRKL VDD VSS

* invert the clock
XMNC clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives four gate inputs and the delay line
XMPC clkb CLK VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice the NMOS for even edges

* delay the clock for the main phases
* Long channels keep these delays nearly flat over the corners, because the mobility gained in the cold offsets the slow process.
XMND1 clkd clkb VSS VSS sg13_hv_nmos w=0.5u l=1.6u $ sets the early lead with XMND2, 1.2 to 1.8 ns extracted; at 1.9 um the wiring of the drawn cell pushed the largest gap past 5 ns
XMPD1 clkd clkb VDD VDD sg13_hv_pmos w=1u l=1.6u $ as XMND1
XMND2 clkbd clkd VSS VSS sg13_hv_nmos w=0.5u l=1.6u $ as XMND1
XMPD2 clkbd clkd VDD VDD sg13_hv_pmos w=1u l=1.6u $ as XMND1

* form early phase 1
XMNE1A e1 clkb VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives about 10 um of gate
XMNE1B e1 fb2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ as XMNE1A
XMPE1A e1x clkb VDD VDD sg13_hv_pmos w=4u l=0.4u $ stacked pair, doubled
XMPE1B e1 fb2 e1x VDD sg13_hv_pmos w=4u l=0.4u $ as XMPE1A

* form main phase 1
XMNM1A p1 clkbd VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as the early gate
XMNM1B p1 fb2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as the early gate
XMPM1A p1x clkbd VDD VDD sg13_hv_pmos w=4u l=0.4u $ same as the early gate
XMPM1B p1 fb2 p1x VDD sg13_hv_pmos w=4u l=0.4u $ same as the early gate

* form early phase 2, active low
XMNE2A e2b clkb e2x VSS sg13_hv_nmos w=2u l=0.45u $ stacked pair, doubled
XMNE2B e2x fb1b VSS VSS sg13_hv_nmos w=2u l=0.45u $ as XMNE2A
XMPE2A e2b clkb VDD VDD sg13_hv_pmos w=1.5u l=0.4u $ each pull-up works alone, so no doubling
XMPE2B e2b fb1b VDD VDD sg13_hv_pmos w=1.5u l=0.4u $ as XMPE2A

* form main phase 2, active low
XMNM2A ph2b clkbd ph2x VSS sg13_hv_nmos w=3u l=0.45u $ same as the early gate
XMNM2B ph2x fb1b VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as the early gate
XMPM2A ph2b clkbd VDD VDD sg13_hv_pmos w=1.5u l=0.4u $ same as the early gate
XMPM2B ph2b fb1b VDD VDD sg13_hv_pmos w=1.5u l=0.4u $ same as the early gate

* delay the phase feedback
* Only the edge that ends a phase is slow. It sets the non-overlap gap, while the edge that blocks the other phase stays fast.
XMNF1 fb1b p1 VSS VSS sg13_hv_nmos w=1u l=0.45u $ fast, blocks phase 2 as soon as phase 1 starts
XMPF1 fb1b p1 VDD VDD sg13_hv_pmos w=0.5u l=4.2u $ slow rise sets the gap from phase 1 to phase 2
XMNF2 fb2 ph2b VSS VSS sg13_hv_nmos w=0.5u l=7.6u $ slow fall sets the gap from phase 2 to phase 1
XMPF2 fb2 ph2b VDD VDD sg13_hv_pmos w=2u l=0.4u $ fast, blocks phase 1 as soon as phase 2 starts

* invert the phases
XMNE1N e1b e1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ drives the true-side drivers of P1E and PR
XMPE1N e1b e1 VDD VDD sg13_hv_pmos w=3u l=0.4u $ twice the NMOS
XMNM1N p1b p1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ drives the true-side drivers of P1H and P1L
XMPM1N p1b p1 VDD VDD sg13_hv_pmos w=3u l=0.4u $ twice the NMOS
XMNE2N e2 e2b VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ one driver input only
XMPE2N e2 e2b VDD VDD sg13_hv_pmos w=1u l=0.4u $ twice the NMOS
XMNM2N ph2 ph2b VSS VSS sg13_hv_nmos w=1u l=0.45u $ one driver input and two latch gates
XMPM2N ph2 ph2b VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice the NMOS

* decode bit and reset
XMNGLA gl bitl glx VSS sg13_hv_nmos w=1u l=0.45u $ static during phase 1, minimum drive
XMNGLB glx rstlb VSS VSS sg13_hv_nmos w=1u l=0.45u $ as XMNGLA
XMPGLA gl bitl VDD VDD sg13_hv_pmos w=1u l=0.4u $ as XMNGLA
XMPGLB gl rstlb VDD VDD sg13_hv_pmos w=1u l=0.4u $ as XMNGLA
XMNGH gh gl VSS VSS sg13_hv_nmos w=1u l=0.45u $ as XMNGLA
XMPGH gh gl VDD VDD sg13_hv_pmos w=2u l=0.4u $ as XMNGLA

* drive P1E
XMNP1E P1E e1b VSS VSS sg13_hv_nmos w=1u l=0.45u $ one tgate gate and 20 fF in about 0.2 ns
XMPP1E P1E e1b VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice the NMOS
XMNP1EB P1EB e1 VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMPP1EB P1EB e1 VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E

* drive PR
XMNPRBA PRB e1 prbx VSS sg13_hv_nmos w=4u l=0.45u $ two tgates, stacked, so four times P1E
XMNPRBB prbx rstl VSS VSS sg13_hv_nmos w=4u l=0.45u $ as XMNPRBA
XMPPRBA PRB e1 VDD VDD sg13_hv_pmos w=4u l=0.4u $ two tgates, so twice P1E
XMPPRBB PRB rstl VDD VDD sg13_hv_pmos w=4u l=0.4u $ as XMPPRBA
XMNPRA PR e1b VSS VSS sg13_hv_nmos w=2u l=0.45u $ two tgates, so twice P1E
XMNPRB PR rstlb VSS VSS sg13_hv_nmos w=2u l=0.45u $ as XMNPRA
XMPPRA prx rstlb VDD VDD sg13_hv_pmos w=8u l=0.4u $ two tgates, stacked, so four times P1E
XMPPRB PR e1b prx VDD sg13_hv_pmos w=8u l=0.4u $ as XMPPRA

* drive P1H
XMNP1HBA P1HB p1 p1hbx VSS sg13_hv_nmos w=2u l=0.45u $ stacked, so twice P1E
XMNP1HBB p1hbx gh VSS VSS sg13_hv_nmos w=2u l=0.45u $ as XMNP1HBA
XMPP1HBA P1HB p1 VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E
XMPP1HBB P1HB gh VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E
XMNP1HA P1H p1b VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMNP1HB P1H gl VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMPP1HA p1hx gl VDD VDD sg13_hv_pmos w=4u l=0.4u $ stacked, so twice P1E
XMPP1HB P1H p1b p1hx VDD sg13_hv_pmos w=4u l=0.4u $ as XMPP1HA

* drive P1L
XMNP1LBA P1LB p1 p1lbx VSS sg13_hv_nmos w=2u l=0.45u $ stacked, so twice P1E
XMNP1LBB p1lbx gl VSS VSS sg13_hv_nmos w=2u l=0.45u $ as XMNP1LBA
XMPP1LBA P1LB p1 VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E
XMPP1LBB P1LB gl VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E
XMNP1LA P1L p1b VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMNP1LB P1L gh VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMPP1LA p1lx gh VDD VDD sg13_hv_pmos w=4u l=0.4u $ stacked, so twice P1E
XMPP1LB P1L p1b p1lx VDD sg13_hv_pmos w=4u l=0.4u $ as XMPP1LA

* drive P2E
XMNP2E P2E e2b VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMPP2E P2E e2b VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E
XMNP2EB P2EB e2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as P1E
XMPP2EB P2EB e2 VDD VDD sg13_hv_pmos w=2u l=0.4u $ same as P1E

* drive P2
XMNP2 P2 ph2b VSS VSS sg13_hv_nmos w=2u l=0.45u $ one tgate plus the trackhold gate logic, so twice P1E
XMPP2 P2 ph2b VDD VDD sg13_hv_pmos w=4u l=0.4u $ twice the NMOS
XMNP2B P2B ph2 VSS VSS sg13_hv_nmos w=2u l=0.45u $ same as P2
XMPP2B P2B ph2 VDD VDD sg13_hv_pmos w=4u l=0.4u $ same as P2

* latch BIT in phase 2
XMNBT bitl ph2 BIT VSS sg13_hv_nmos w=0.5u l=0.45u $ small pass gate, overrides the keeper
XMPBT bitl ph2b BIT VDD sg13_hv_pmos w=1u l=0.4u $ twice the NMOS
XMNBI bitlb bitl VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum drive
XMPBI bitlb bitl VDD VDD sg13_hv_pmos w=1u l=0.4u $ twice the NMOS
XMNBK bitl bitlb VSS VSS sg13_hv_nmos w=0.3u l=1u $ weak keeper, loses to the pass gate
XMPBK bitl bitlb VDD VDD sg13_hv_pmos w=0.3u l=1u $ as XMNBK

* latch RST in phase 2
XMNRT rstl ph2 RST VSS sg13_hv_nmos w=0.5u l=0.45u $ same as the BIT latch
XMPRT rstl ph2b RST VDD sg13_hv_pmos w=1u l=0.4u $ same as the BIT latch
XMNRI rstlb rstl VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ same as the BIT latch
XMPRI rstlb rstl VDD VDD sg13_hv_pmos w=1u l=0.4u $ same as the BIT latch
XMNRK rstl rstlb VSS VSS sg13_hv_nmos w=0.3u l=1u $ same as the BIT latch
XMPRK rstl rstlb VDD VDD sg13_hv_pmos w=0.3u l=1u $ same as the BIT latch

* latch TRK in phase 1
XMNTT trks e1 TRK VSS sg13_hv_nmos w=0.5u l=0.45u $ same as the BIT latch
XMPTT trks e1b TRK VDD sg13_hv_pmos w=1u l=0.4u $ same as the BIT latch
XMNTI trklb trks VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ same as the BIT latch
XMPTI trklb trks VDD VDD sg13_hv_pmos w=1u l=0.4u $ same as the BIT latch
XMNTK trks trklb VSS VSS sg13_hv_nmos w=0.3u l=1u $ same as the BIT latch
XMPTK trks trklb VDD VDD sg13_hv_pmos w=0.3u l=1u $ same as the BIT latch
XMNTO TRKL trklb VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives the trackhold gate logic
XMPTO TRKL trklb VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice the NMOS

.ends nonoverlap
