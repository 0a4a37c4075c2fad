* Clock buffers

.subckt clock_buffers P1N P2 PO1N SETTLEN PRESETN PH1 PH1B PH2 PH2B PHO1 PHO1B PHO2 PHO2B
+ PHF1 PHF1B PHF2 PHF2B SETTLE SETTLEB PRESETB PH1_PIN PH2_PIN VDD VSS

* PH1, three stages
* minimum input stage, a few fF on the logic output
xph1an ph1_a P1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xph1ap ph1_a P1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xph1bn ph1_b ph1_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xph1bp ph1_b ph1_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* switch gates of CHin and CHfb, about 0.1 pF with routing
xph1n PH1 ph1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1p PH1 ph1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PH1B, two stages
* long input stage stands in for the missing third stage, to keep the skew small
xph1cn ph1_c P1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xph1cp ph1_c P1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PMOS switch gates, 0.12 pF with routing
xph1bbn PH1B ph1_c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1bbp PH1B ph1_c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PH2, two stages
xph2cn ph2_c P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xph2cp ph2_c P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xph2n PH2 ph2_c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2p PH2 ph2_c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PH2B, three stages
xph2an ph2_a P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xph2ap ph2_a P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xph2bn ph2_b ph2_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xph2bp ph2_b ph2_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xph2bbn PH2B ph2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph2bbp PH2B ph2_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pin drivers
* a separate chain keeps the pin load off the switch phases
xpin1an pin1_a P1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin1ap pin1_a P1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpin1bn pin1_b pin1_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpin1bp pin1_b pin1_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 1 pF of pin and routing in about 3 ns
xpin1n PH1_PIN pin1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin1p PH1_PIN pin1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin2an pin2_a P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin2ap pin2_a P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpin2n PH2_PIN pin2_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin2p PH2_PIN pin2_a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output chopper phase and its complement
xphoxn pho_x PO1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphoxp pho_x PO1N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphoxbn pho_xb pho_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphoxbp pho_xb pho_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Delay the break
* L 2 um stretches the break, so the two output phases overlap by a few ns
xdx1n pho_xd1 pho_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdx1p pho_xd1 pho_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdx2n pho_xd pho_xd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdx2p pho_xd pho_xd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdxb1n pho_xbd1 pho_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdxb1p pho_xbd1 pho_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdxb2n pho_xbd pho_xbd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdxb2p pho_xbd pho_xbd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Make at once, break late
* each phase is the OR of its input and the delayed input
xnor1an pho_m1 pho_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1bn pho_m1 pho_xd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1ap nor1_s pho_x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor1bp pho_m1 pho_xd nor1_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2an pho_m2 pho_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2bn pho_m2 pho_xbd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2ap nor2_s pho_xb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2bp pho_m2 pho_xbd nor2_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHO1 and PHO2, one stage
* four NMOS switch gates of W 1 um
xpho1n PHO1 pho_m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpho1p PHO1 pho_m1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpho2n PHO2 pho_m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpho2p PHO2 pho_m2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHO1B and PHO2B, two stages
xpho1an pho1_a pho_m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpho1ap pho1_a pho_m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* four PMOS load switch gates of W 2 um
xpho1bn PHO1B pho1_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpho1bp PHO1B pho1_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpho2an pho2_a pho_m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpho2ap pho2_a pho_m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpho2bn PHO2B pho2_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpho2bp PHO2B pho2_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Feedback chopper phases
* CHfb follows the output chopper's phase, so the loop stays closed through the input gap.
* Each phase is the AND of its input and the delayed input: break at once, make late,
* which keeps the outputs from being shorted for the few ns of the change.
xnand1an nand1_s pho_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand1bn phf_n1 pho_xd nand1_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand1ap phf_n1 pho_x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand1bp phf_n1 pho_xd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand2an nand2_s pho_xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand2bn phf_n2 pho_xbd nand2_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand2ap phf_n2 pho_xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand2bp phf_n2 pho_xbd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PHF1 and PHF2, one stage
* long input stage of the complement path below matches this path's delay
* two NMOS gates of CHfb, 2.5 um each
xphf1n PHF1 phf_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphf1p PHF1 phf_n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xphf2n PHF2 phf_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphf2p PHF2 phf_n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* PHF1B and PHF2B, two stages
xphf1an phf1_a phf_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphf1ap phf1_a phf_n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* two PMOS gates of CHfb, 4 um each
xphf1bn PHF1B phf1_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphf1bp PHF1B phf1_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xphf2an phf2_a phf_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphf2ap phf2_a phf_n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphf2bn PHF2B phf2_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphf2bp PHF2B phf2_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Settle control
* changes once after reset, so minimum devices serve
xsetn SETTLE SETTLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetp SETTLE SETTLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetan set_a SETTLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetap set_a SETTLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetbn SETTLEB set_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetbp SETTLEB set_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Preset control, once after reset
xprean pre_a PRESETN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreap pre_a PRESETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xprebn PRESETB pre_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprebp PRESETB pre_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire load estimate
cwph1a ph1_a VSS 2f
cwph1b ph1_b VSS 2f
cwph1c ph1_c VSS 2f
cwph2a ph2_a VSS 2f
cwph2b ph2_b VSS 2f
cwph2c ph2_c VSS 2f
cwpin1a pin1_a VSS 2f
cwpin1b pin1_b VSS 2f
cwpin2a pin2_a VSS 2f
cwphox pho_x VSS 2f
cwphoxb pho_xb VSS 2f
cwdx1 pho_xd1 VSS 2f
cwdx pho_xd VSS 2f
cwdxb1 pho_xbd1 VSS 2f
cwdxb pho_xbd VSS 2f
cwnor1 nor1_s VSS 1f
cwnor2 nor2_s VSS 1f
cwm1 pho_m1 VSS 2f
cwm2 pho_m2 VSS 2f
cwpho1a pho1_a VSS 2f
cwpho2a pho2_a VSS 2f
cwseta set_a VSS 2f
cwprea pre_a VSS 2f
cwnand1 nand1_s VSS 1f
cwnand2 nand2_s VSS 1f
cwphfn1 phf_n1 VSS 2f
cwphfn2 phf_n2 VSS 2f
cwphf1a phf1_a VSS 2f
cwphf2a phf2_a VSS 2f

* output line estimate, routes to the choppers
cwline_ph1 PH1 VSS 50f
cwline_ph1b PH1B VSS 50f
cwline_ph2 PH2 VSS 50f
cwline_ph2b PH2B VSS 50f
cwline_pho1 PHO1 VSS 20f
cwline_pho1b PHO1B VSS 20f
cwline_pho2 PHO2 VSS 20f
cwline_pho2b PHO2B VSS 20f
cwline_phf1 PHF1 VSS 30f
cwline_phf1b PHF1B VSS 30f
cwline_phf2 PHF2 VSS 30f
cwline_phf2b PHF2B VSS 30f

.ends clock_buffers
