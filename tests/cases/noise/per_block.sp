Front end with its first stage and input chopper extracted block by block
.include per_block_cells.inc

.subckt electrodes src_p src_n in_p in_n
re_p src_p in_p 51k
re_n src_n in_n 51k
.ends
.subckt bench_current ibias
rbias bench ibias 20meg
.ends

.subckt frontend IN_P IN_N OUT_P OUT_N IBIAS VDD VSS
xchin IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS chopper_in
xfirst SP SN FP FN CP CN OP ON PHO1B PHO2B NB BP BPC BNC CMC VDD VSS first_stage
xsecond OP ON OUT_P OUT_N VCM_REF NB BP CMC VDD VSS second_stage
.ends

vcm src_n 0 0.9
vdiff src_p src_n dc 0 ac 1
xelectrodes src_p src_n in_p in_n electrodes
xbench ibias bench_current
xdut in_p in_n out_p out_n ibias vdd 0 frontend
.control
noise v(out_p,out_n) vdiff dec 20 0.1 1meg 1
.endc
.end
