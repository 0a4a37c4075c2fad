* Core: input, feedback and output choppers, capacitor array and first stage
.include chopper_in.spice
.include cap_array.spice
.include chopper_fb.spice
.include first_stage.spice
.include chopper_out.spice

.subckt core IN_P IN_N SP SN YP YN OUT_P OUT_N OP ON PH1 PH1B PH2 PH2B PHF1 PHF1B PHF2 PHF2B
+ PHO1 PHO2 PHO1B PHO2B NS BP BPC BNC CMC VDD VSS

* Input side
xchin IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS chopper_in
xcaps AP AN SP SN YP YN VSS cap_array
xchfb OUT_P OUT_N YP YN PHF1 PHF1B PHF2 PHF2B VDD VSS chopper_fb

* First stage and output chopper
xfirst SP SN FP FN CP CN OP ON PHO1B PHO2B NS BP BPC BNC CMC VDD VSS first_stage
xchout FP FN CP CN PHO1 PHO2 VSS chopper_out
.ends core
