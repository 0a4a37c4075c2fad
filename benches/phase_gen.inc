* Phase generator in d_cosim

* The deck drives the digital net phase_clk, either from an analog CLK pin
* through an adc_bridge or from a d_osc at 2.56 MHz. The digital clock costs
* the solver one or two time points an edge instead of about thirty.

* Load the Verilated model
* Registers start at random values from seed 7, so that reset alone sets them.
.model phase_gen_model d_cosim simulation="$ROOT/build/cosim/phase_gen_cosim.so" delay=0.5n
+ sim_args=["+verilator+rand+reset+2" "+verilator+seed+7"]

* Static inputs
aphase_in [EN READY DT1 DT0] [phase_en phase_ready phase_dt1 phase_dt0] phase_static_in
.model phase_static_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* Logic
aphase_gen [phase_clk phase_en phase_ready phase_dt1 phase_dt0]
+ [phase_p1n phase_p2 phase_po1n phase_settlen phase_presetn] phase_gen_model

* Outputs, with the edges of a small standard cell
aphase_out [phase_p1n phase_p2 phase_po1n phase_settlen phase_presetn] [P1N P2 PO1N SETTLEN PRESETN] phase_out
.model phase_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
