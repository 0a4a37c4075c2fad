* first_stage, extracted by Magic
.subckt first_stage SP SN FP FN CP CN OP ON PHO1B PHO2B NB BP BPC BNC CMC VDD VSS
X0 VDD BP ts VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 ts SN FN ts sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=2
X2 kp BPC OP VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X3 VSS NB FN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X4 OP BNC CP VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=8
X5 la PHO1B kp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
Cw0 VSS ts 1.474e-13
.ends first_stage

* chopper_in, extracted by Magic
.subckt chopper_in IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS
X0 AN PH1B IN_P VDD sky130_fd_pr__pfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.35
.ends chopper_in

* second_stage, schematic
.subckt second_stage OP ON OUT_P OUT_N VCM_REF NB BP CMC VDD VSS
xoutp OUT_P OP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output device
xoutr OUT_P MP VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends second_stage
