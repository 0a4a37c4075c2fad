* Output chopper

.subckt chopper_out FP FN CP CN PHO1 PHO2 VSS

* phase 1 crosses P to N, so the OTA inverts from S to OUT in phase 1
* W 1 um keeps the charge small, Ron a few kOhm against 20 kOhm at C
xcho1 FP PHO1 CN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcho2 FN PHO1 CP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 straight through
xcho3 FP PHO2 CP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcho4 FN PHO2 CN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends chopper_out
