* Inistep sequencer wrapper

.subckt sequencer CLK RSTN DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 BIT RST TRK DONE DVDD VSS

* Input bridges
* Keep in_low equal to in_high. A band between them yields X, and Icarus
* takes both 0 to X and X to 1 as a rising edge, so CLK would count twice.
aclk_in [%vd(CLK VSS) %vd(RSTN VSS)] [clk_d rstn_d] seq_in
adin_in [%vd(DIN7 VSS) %vd(DIN6 VSS) %vd(DIN5 VSS) %vd(DIN4 VSS)
+ %vd(DIN3 VSS) %vd(DIN2 VSS) %vd(DIN1 VSS) %vd(DIN0 VSS)]
+ [din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d] seq_in
.model seq_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=100p fall_delay=100p

* Sequencer logic in Icarus
* Hold RSTN low across one full CLK period. Icarus sees no falling RSTN edge
* at time zero, so the flops take their reset values only on the first CLK edges.
* Keep the vvp path in lower case, because ngspice lower-cases sim_args.
aseq [clk_d rstn_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+ [bit_d rst_d trk_d done_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+ delay=100p

* Output drivers
* The high level follows the dvdd parameter, not the DVDD pin, so keep the two equal.
aout [bit_d rst_d trk_d done_d]
+ [%vd(bit_drive VSS) %vd(rst_drive VSS) %vd(trk_drive VSS) %vd(done_drive VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p

* Standard cell drive strength
rbit bit_drive BIT 200
rrst rst_drive RST 200
rtrk trk_drive TRK 200
rdone done_drive DONE 200

.ends sequencer
