* Miller second stage with common-mode feedback

.subckt second_stage OP ON OUT_P OUT_N VCM_REF NB BP CMC ENABLE DISABLE VDD VSS

* output devices, 10 uA a side
xoutp OUT_P OP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xoutn OUT_N ON VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output sources, ten 1 uA units a side
xoutsp1 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp2 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp3 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp4 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp5 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp6 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp7 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp8 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp9 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsp10 OUT_P BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn1 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn2 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn3 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn4 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn5 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn6 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn7 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn8 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn9 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutsn10 OUT_N BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller caps, four 44 x 44 units a side, about 16 pF
xoutcp1 OUT_P MP sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcp2 OUT_P MP sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcp3 OUT_P MP sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcp4 OUT_P MP sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcn1 OUT_N MN sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcn2 OUT_N MN sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcn3 OUT_N MN sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcn4 OUT_N MN sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* nulling resistors, about 8 kOhm, zero near the output pole
xoutrp MP OP VSS sky130_fd_pr__res_high_po_0p35 l=7
xoutrn MN ON VSS sky130_fd_pr__res_high_po_0p35 l=7

* common-mode sense pairs, LVT for tail headroom at a 0.81 V gate
xcmfba1 CMC OUT_P TA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfba2 DUMP VCM_REF TA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfbb1 CMC OUT_N TB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfbb2 DUMP VCM_REF TB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense tails, three 1 uA units each
xcmfbta1 TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfbta2 TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfbta3 TA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfbtb1 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfbtb2 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfbtb3 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The diode takes the sense current less a fixed 2 uA, so it swings from 0 to 4 uA around 1 uA
* and each load from 0 to 8 uA, above the 5 uA sink, when the outputs sit high.
xcmfbs1 CMC BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfbs2 CMC BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfbd CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfbe DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down levels
xcmfbu CMC ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutdp OUT_P DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutdn OUT_N DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutdop OP DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoutdon ON DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimate
cwmp MP VSS 10f
cwmn MN VSS 10f
cwta TA VSS 5f
cwtb TB VSS 5f
cwcmc CMC VSS 10f
cwdump DUMP VSS 5f

.ends second_stage
