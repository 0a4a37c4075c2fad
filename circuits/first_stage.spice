* Folded cascode first stage

.subckt first_stage SP SN FP FN CP CN OP ON PHO1B PHO2B NS BP BPC BNC CMC VDD VSS

* tail, six 1 uA units
xtail1 TS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 TS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 TS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 TS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 TS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 TS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, four 40/2 LVT devices a side at 3 uA, weak inversion, gm about 50 uS a side
* L = 2 halves the drain conductance at F, through which the unchopped cascode mismatch reaches the output.
xpairp1 FP SP TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairp2 FP SP TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairp3 FP SP TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairp4 FP SP TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairn1 FN SN TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairn2 FN SN TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairn3 FN SN TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpairn4 FN SN TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sinks, five 1 uA units a side, each two 2/12 devices in series
* The sinks set most of the chopped noise. A 2/24 unit has 0.57 times the gm of a 2/8 unit at 1 uA
* (about 29 uS a side against the pair's 50 uS) and three times its area for flicker noise. The kit's
* models stop at L = 20, so each unit is a stack, and its gate line NS comes from a diode of the same
* stack in the bias block.
xsinkp1a FP NS SINKP1 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp1b SINKP1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2a FP NS SINKP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2b SINKP2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp3a FP NS SINKP3 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp3b SINKP3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp4a FP NS SINKP4 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp4b SINKP4 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp5a FP NS SINKP5 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp5b SINKP5 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn1a FN NS SINKN1 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn1b SINKN1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn2a FN NS SINKN2 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn2b SINKN2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn3a FN NS SINKN3 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn3b SINKN3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn4a FN NS SINKN4 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn4b SINKN4 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn5a FN NS SINKN5 VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn5b SINKN5 NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes, 2 uA
* Their threshold mismatch moves each folding node by a different amount in the two phases, which the
* pair and sink output conductance turn into residual offset, about 13 uV per mV. 256 um2 holds it to 4 uV sigma.
xncasp OP BNC CP VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xncasn ON BNC CN VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* load sources, two units of the common-mode diode a side, 2 uA
xloada1 LA CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloada2 LA CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb1 LB CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb2 LB CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load chopper, switched with the output chopper
xchl1 KP PHO1B LA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchl2 KN PHO1B LB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchl3 KN PHO2B LA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchl4 KP PHO2B LB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS load cascodes, 64 um2 for the same reason at the chopped loads
xpcasp OP BPC KP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcasn ON BPC KN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends first_stage
