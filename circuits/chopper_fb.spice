* Feedback chopper

.subckt chopper_fb OUT_P OUT_N YP YN PH1 PH1B PH2 PH2B VDD VSS

* phase 1, straight
xn1p OUT_P PH1 YP VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate 3.7 kOhm at VDD/2, slow_cold
xp1p OUT_P PH1B YP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels NMOS charge at VDD/2
xn1n OUT_N PH1 YN VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate 3.7 kOhm at VDD/2, slow_cold
xp1n OUT_N PH1B YN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels NMOS charge at VDD/2

* phase 2, crossed
xn2p OUT_P PH2 YN VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate 3.7 kOhm at VDD/2, slow_cold
xp2p OUT_P PH2B YN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels NMOS charge at VDD/2
xn2n OUT_N PH2 YP VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate 3.7 kOhm at VDD/2, slow_cold
xp2n OUT_N PH2B YP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels NMOS charge at VDD/2

.ends chopper_fb
