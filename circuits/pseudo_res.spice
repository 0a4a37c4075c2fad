* Pseudo-resistors and settle devices

.subckt pseudo_res SP SN YP YN SETTLE SETTLEB PRESETB VCM_REF VDD VSS

* positive side, back to back
xrp1 SP MIDP MIDP MIDP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C
xrp2 YP MIDP MIDP MIDP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C

* negative side, back to back
xrn1 SN MIDN MIDN MIDN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C
xrn2 YN MIDN MIDN MIDN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ junction-limited, 0.3 TOhm at 70 C

* Settle devices tie S to VCM_REF, never to Y, so that the feedback stays capacitive.
* Their wells sit at VCM_REF to hold the junction at S near zero bias.
xsp SP SETTLEB VCM_REF VCM_REF sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ near threshold, 9 MOhm typical, few fC
xsn SN SETTLEB VCM_REF VCM_REF sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ near threshold, 9 MOhm typical, few fC

* Preset devices pull S to VCM_REF from either rail after reset.
* The settle devices saturate at a few nA, far too little to bring S from a rail within SETTLE.
* LVT keeps them on at slow_cold, and their wells at VCM_REF keep gmin and leakage at S off VSS.
xpp SP PRESETB VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sub-uA from a rail, short against SETTLE
xpn SN PRESETB VCM_REF VCM_REF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sub-uA from a rail, short against SETTLE

* wire load estimate
cwmp MIDP VSS 1f
cwmn MIDN VSS 1f

.ends pseudo_res
