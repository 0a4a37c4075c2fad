* Pseudo-resistors and settle devices

.subckt pseudo_res SP SN YP YN SETTLE SETTLEB PRESETB VCM_REF BP VDD VSS

* positive side, back to back
xrp1 SP MIDP MIDP MIDP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C
xrp2 YP MIDP MIDP MIDP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C

* negative side, back to back
xrn1 SN MIDN MIDN MIDN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C
xrn2 YN MIDN MIDN MIDN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C

* Settle devices tie S to VCM_REF, never to Y, so that the feedback stays capacitive.
* Their wells sit at VCM_REF to hold the junction at S near zero bias.
xsp SP SG VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak inversion at the replica's 2 nA, about 20 MOhm, few fC
xsn SN SG VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak inversion at the replica's 2 nA, about 20 MOhm, few fC

* Settle gate bias
* A grounded gate left the settle resistance at 2.5 to 57 MOhm, because VCM_REF - VSS tracks the
* supply and not the threshold. The replica sets the gate for a fixed current instead, so the
* resistance follows the thermal voltage over that current and stays near 20 MOhm at every corner.
* The replica draws its 4 nA from VCM_REF at all times, which moves VCM_REF by about 1 mV but keeps
* the load off the SETTLE edges.
xref1 REF1 BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BP unit, four in series for 0.25 uA
xref2 REF2 BP REF1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BP unit, four in series for 0.25 uA
xref3 REF3 BP REF2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BP unit, four in series for 0.25 uA
xref4 NREF BP REF3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BP unit, four in series for 0.25 uA

* divide by 64, eight units in parallel against eight in series
xdiv1 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv2 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv3 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv4 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv5 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv6 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv7 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xdiv8 NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink1 REPG NREF SINK1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink2 SINK1 NREF SINK2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink3 SINK2 NREF SINK3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink4 SINK3 NREF SINK4 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink5 SINK4 NREF SINK5 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink6 SINK5 NREF SINK6 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink7 SINK6 NREF SINK7 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit
xsink8 SINK7 NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio unit

* replica, two settle devices in parallel with source and well at VCM_REF
xrep1 REPG REPG VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the settle device
xrep2 REPG REPG VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the settle device

* gate switch, replica level while SETTLE is high, VDD otherwise
xsgu SG SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives gate capacitance only
xsgn SG SETTLE REPG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives gate capacitance only
xsgp SG SETTLEB REPG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives gate capacitance only

* Preset devices pull S to VCM_REF from either rail after reset.
* The settle devices saturate at a few nA, far too little to bring S from a rail within SETTLE.
* LVT keeps them on at slow_cold, and their wells at VCM_REF keep gmin and leakage at S off VSS.
xpp SP PRESETB VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sub-uA from a rail, short against SETTLE
xpn SN PRESETB VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sub-uA from a rail, short against SETTLE

* wire load estimate
cwmp MIDP VSS 1f
cwmn MIDN VSS 1f
cwsg SG VSS 2f

.ends pseudo_res
