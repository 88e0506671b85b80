* Inistep core

.subckt cdac CLK BIT RST TRK OST4 OST3 OST2 OST1 OST0 RAT3 RAT2 RAT1 RAT0
+ VREFH VREFL VCM IBIAS VOUT DVDD VDD VSS

* Level shifters into the VDD domain
XLSCLK CLK clkh DVDD VDD VSS levelshift
XLSBIT BIT bith DVDD VDD VSS levelshift
XLSRST RST rsth DVDD VDD VSS levelshift
XLSTRK TRK trkh DVDD VDD VSS levelshift

* Phases, retiming latches and drivers
XNOV clkh bith rsth trkh p1e p1eb p1h p1hb p1l p1lb p2e p2eb p2 p2b pr prb trkl VDD VSS nonoverlap

* Amplifier, inverting input on X
XOTA VCM x out IBIAS OST4 OST4 OST3 OST2 OST1 OST0 VDD VSS ota $ OST5 follows OST4, so the codes stay -16 to 15

* C1, C2 and the ratio trim
XCAP x out c1a c1b t0 t1 t2 t3 m0 VSS caparray

* Plate A of C1
XSH c1a VREFH p1h p1hb VDD VSS tgate
XSL c1a VREFL p1l p1lb VDD VSS tgate
XSO c1a out p2 p2b VDD VSS tgate

* Plate B of C1, opened early
XSC c1b VCM p1e p1eb VDD VSS tgate
XSX c1b x p2e p2eb VDD VSS tgate

* Reset of C2 and of the series pair
XSR x out pr prb VDD VSS tgate
XSM m0 VCM pr prb VDD VSS tgate

* Ratio trim switches; RAT3 is the sign, so its switch bit is inverted
XMI0N rat0b RAT0 VSS VSS sg13_hv_nmos w=1u l=0.45u $ static trim bit, minimum drive
XMI0P rat0b RAT0 VDD VDD sg13_hv_pmos w=2u l=0.4u $ twice the NMOS for a mid-rail threshold
XMI1N rat1b RAT1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI1P rat1b RAT1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMI2N rat2b RAT2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI2P rat2b RAT2 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMI3N rat3b RAT3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI3P rat3b RAT3 VDD VDD sg13_hv_pmos w=2u l=0.4u
XST0O t0 out RAT0 rat0b VDD VSS tgate
XST0C t0 VCM rat0b RAT0 VDD VSS tgate
XST1O t1 out RAT1 rat1b VDD VSS tgate
XST1C t1 VCM rat1b RAT1 VDD VSS tgate
XST2O t2 out RAT2 rat2b VDD VSS tgate
XST2C t2 VCM rat2b RAT2 VDD VSS tgate
XST3O t3 out rat3b RAT3 VDD VSS tgate
XST3C t3 VCM RAT3 rat3b VDD VSS tgate

* Output track-and-hold
XTH out VOUT p2 p2b trkl VDD VSS trackhold

.ends cdac
