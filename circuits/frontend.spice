* Chopper front end, top level
.subckt frontend IN_P IN_N OUT_P OUT_N IBIAS EN READY PH1_PIN PH2_PIN P1N P2 PO1N SETTLEN PRESETN
+ VDD VSS

* Drawn core: choppers, capacitor array and first stage
xcore IN_P IN_N SP SN YP YN OUT_P OUT_N OP ON PH1 PH1B PH2 PH2B PHF1 PHF1B PHF2 PHF2B
+ PHO1 PHO2 PHO1B PHO2B NS BP BPC BNC CMC VDD VSS core

* Pseudo-resistors and second stage
xpres SP SN YP YN SETTLE SETTLEB PRESETB VCM_REF BP VDD VSS pseudo_res
xsecond OP ON OUT_P OUT_N VCM_REF NB BP CMC ENABLE DISABLE VDD VSS second_stage

* Bias and clocks
xbias IBIAS EN VCM_REF READY NB NS BP BPC BNC ENABLE DISABLE VDD VSS bias
xclk P1N P2 PO1N SETTLEN PRESETN PH1 PH1B PH2 PH2B PHO1 PHO1B PHO2 PHO2B PHF1 PHF1B PHF2 PHF2B
+ SETTLE SETTLEB PRESETB PH1_PIN PH2_PIN VDD VSS clock_buffers
.ends
