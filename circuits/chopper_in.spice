* Input chopper

.subckt chopper_in IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS

* phase 1, crossed
xn1p IN_P PH1 AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp1p IN_P PH1B AN VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ helps Ron near 0.9 V, small so its threshold mismatch injects little charge
xn1n IN_N PH1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp1n IN_N PH1B AP VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ helps Ron near 0.9 V, small so its threshold mismatch injects little charge

* phase 2, straight
xn2p IN_P PH2 AP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp2p IN_P PH2B AP VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ helps Ron near 0.9 V, small so its threshold mismatch injects little charge
xn2n IN_N PH2 AN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate 2.6 kOhm at 0.9 V, slow_cold
xp2n IN_N PH2B AN VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ helps Ron near 0.9 V, small so its threshold mismatch injects little charge

.ends chopper_in
