* Bias, common-mode reference and ready

.subckt bias IBIAS EN VCM_REF READY NB NS BP BPC BNC ENABLE DISABLE VDD VSS

* enable buffers, L 0.5 for low leakage at fast_hot
xbiasi1p DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasi1n DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbiasi2p ENABLE DISABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasi2n ENABLE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input diode, five 1 uA units, gate on the pin and drain through the enable switch
xbiasin1 DIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasin2 DIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasin3 DIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasin4 DIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasin5 DIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Disabled, the switch opens the diode and the pin is pulled to VDD, where a bench source from the
* supply carries no current. The mirrors take their gate from the pin, ahead of the switch's drop.
xbiasis IBIAS ENABLE DIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasiu IBIAS ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate line switch and clamp, LVT so the gate level passes at slow_cold
xbiasnp NB ENABLE IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasnd NB DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS gate line, one 1 uA unit of each family
xbiaspm BP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiaspd BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiaspu BP ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS cascode gate, 1 uA into a narrow long diode for about 0.3 V across the loads
xbiasqm BPC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasqd BPC BPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbiasqu BPC ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink gate line, one BP unit into a diode of the sinks' stacked unit
* The sinks run at a larger overdrive than the NB units, which would push the CMFB tails on NB into triode.
xbiassm NS BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiassda NS NS NSM VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiassdb NSM NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiassc NS DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode gate, 1 uA into a narrow long diode for about 0.4 V across the sinks
xbiascm BNC BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiascd BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbiascu BNC DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode reference, two equal poly strings of about 450 kOhm
xbiasvt VT DISABLE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xbiasr1 VT VR1 VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr2 VR1 VR2 VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr3 VR2 VR3 VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr4 VR3 VCM_REF VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr5 VCM_REF VR5 VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr6 VR5 VR6 VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr7 VR6 VR7 VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasr8 VR7 VB VSS sky130_fd_pr__res_high_po_0p35 l=100
xbiasvb VB ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasvd VCM_REF DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCM_REF decoupling, 36 LVT gate capacitors of about 6.7 pF
* The SETTLE release puts about 80 fC on VCM_REF through the settle devices' gates and wells, which
* made a 0.58 V spike on the bare tap. About 240 pF holds the SETTLE and PRESET steps under 0.4 mV.
* With the 225 kOhm tap this is 54 us, so VCM_REF is still settling at the PRESET release after an EN
* rise, and the replica-biased settle devices must carry S after it until SETTLE is released.
* LVT gates keep the channel inverted at 0.81 V (slow_cold), and a gate capacitor needs a quarter of
* the MIM area.
xbiasdc1 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc2 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc3 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc4 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc5 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc6 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc7 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc8 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc9 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc10 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc11 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc12 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc13 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc14 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc15 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc16 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc17 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc18 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc19 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc20 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc21 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc22 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc23 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc24 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc25 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc26 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc27 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc28 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc29 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc30 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc31 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc32 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc33 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc34 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc35 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V
xbiasdc36 VSS VCM_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6.7 pF, inverted down to 0.81 V

* Supply sense. The PMOS beats the 1 uA mirror only above about 1.3 V. The mirror hangs on the pin
* itself, because the switched gate line follows VDD low in a ramp and would let VOK rise early.
xbiasrd VOK DISABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasrm VOK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current detector, a 1 uA mirror against a weak pull-up of well under 1 uA
xbiasrq RDN VOK RQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasrs RQ NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasru1 RU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbiasru2 RDN VSS RU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready buffers
xbiasi3p R1 RDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasi3n R1 RDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbiasi4p R2 R1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasi4n R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbiasi5p READY R2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasi5n READY R2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The chain nodes are undriven while VDD is below the PMOS thresholds. These caps hold them in the
* not-ready state through a supply ramp.
xbiasc1 VDD RDN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbiasc2 R1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbiasc3 VDD R2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbiasc4 READY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire load estimate
cwnb NB VSS 20f
cwns NS VSS 20f
cwbp BP VSS 20f
cwbpc BPC VSS 10f
cwbnc BNC VSS 10f
cwvcm VCM_REF VSS 10f
cwrdn RDN VSS 5f

.ends bias
