Front end with the five core blocks extracted as one flat cell
* The core's devices are numbered as one list, in an order unlike the per-block extraction's.
.subckt electrodes src_p src_n in_p in_n
re_p src_p in_p 51k
re_n src_n in_n 51k
.ends
.subckt bench_current ibias
rbias bench ibias 20meg
.ends

* core, extracted by Magic
.subckt core IN_P IN_N SP SN YP YN OUT_P OUT_N OP ON PH1 PH1B PHO1B PHO2B NB BP BPC BNC CMC VDD VSS
X0 OP BNC CP VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=8
X1 AN PH1B IN_P VDD sky130_fd_pr__pfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.35
X2 VSS NB FN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X3 la PHO1B kp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X4 ts SN FN ts sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=2
X5 VDD BP ts VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 kp BPC OP VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
Cw0 VSS ts 1.474e-13
.ends core

.subckt second_stage OP ON OUT_P OUT_N VCM_REF NB BP CMC VDD VSS
xoutp OUT_P OP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutr OUT_P MP VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends second_stage

.subckt frontend IN_P IN_N OUT_P OUT_N IBIAS VDD VSS
xcore IN_P IN_N SP SN YP YN OUT_P OUT_N OP ON PH1 PH1B PHO1B PHO2B NB BP BPC BNC CMC VDD VSS core
xsecond OP ON OUT_P OUT_N VCM_REF NB BP CMC VDD VSS second_stage
.ends

vcm src_n 0 0.9
vdiff src_p src_n dc 0 ac 1
xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
xdut in_p in_n out_p out_n ibias vdd 0 frontend
.end
