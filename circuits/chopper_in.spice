* Input chopper

.subckt chopper_in IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS

* phase 1, crossed
xn1p IN_P PH1 AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp1p IN_P PH1B AN VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cancels NMOS charge at 0.9 V
xn1n IN_N PH1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp1n IN_N PH1B AP VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cancels NMOS charge at 0.9 V

* phase 2, straight
xn2p IN_P PH2 AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp2p IN_P PH2B AP VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cancels NMOS charge at 0.9 V
xn2n IN_N PH2 AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp2n IN_N PH2B AN VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cancels NMOS charge at 0.9 V

.ends chopper_in
