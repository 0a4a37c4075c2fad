* Chopper front end, top level
.subckt frontend IN_P IN_N OUT_P OUT_N IBIAS EN READY PH1_PIN PH2_PIN P1N P2 PO1N SETTLEN PRESETN
+ VDD VSS

* Input side
xchin IN_P IN_N AP AN PH1 PH1B PH2 PH2B VDD VSS chopper_in
xcaps AP AN SP SN YP YN VSS cap_array
xchfb OUT_P OUT_N YP YN PHF1 PHF1B PHF2 PHF2B VDD VSS chopper_fb
xpres SP SN YP YN SETTLE SETTLEB PRESETB VCM_REF BP VDD VSS pseudo_res

* Amplifier
xfirst SP SN FP FN CP CN OP ON PHO1B PHO2B NB BP BPC BNC CMC VDD VSS first_stage
xchout FP FN CP CN PHO1 PHO2 VSS chopper_out
xsecond OP ON OUT_P OUT_N VCM_REF NB BP CMC ENABLE DISABLE VDD VSS second_stage

* Bias and clocks
xbias IBIAS EN VCM_REF READY NB BP BPC BNC ENABLE DISABLE VDD VSS bias
xclk P1N P2 PO1N SETTLEN PRESETN PH1 PH1B PH2 PH2B PHO1 PHO1B PHO2 PHO2B PHF1 PHF1B PHF2 PHF2B
+ SETTLE SETTLEB PRESETB PH1_PIN PH2_PIN VDD VSS clock_buffers
.ends
