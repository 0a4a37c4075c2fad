Chopper switch charge at turn-off

* Tolerances for fC on 1 pF that still give an operating point from DC. With reltol=1e-5 the nA settle
* bias does not converge at slow_cold, and ngspice's transient operating point leaves S at 42 mV
* instead of VCM_REF. The charges read the same with reltol=1e-5 where that converges.
.option gmin=1e-15 reltol=1e-4 vntol=1e-9 abstol=1e-15 itl1=500
.param edge=1n

* supplies and one phase 1 to gap edge
vsup vdd 0 {vdd}
vss vss 0 0
vph1 ph1 0 pwl(0 {vdd} 10n {vdd} {10n+edge} 0)
vph1b ph1b 0 pwl(0 0 10n 0 {10n+edge} {vdd})
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* input chopper from a stiff electrode into 1 pF
xin inp inn ap an ph1 ph1b ph2 ph2b vdd vss chopper_in
vinp inp 0 0.9
vinn inn 0 0.9
cap ap 0 1p
can an 0 1p

* feedback chopper from the outputs into 1 pF
xfb outp outn yp yn ph1 ph1b ph2 ph2b vdd vss chopper_fb
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
cyp yp 0 1p
cyn yn 0 1p

* settle release into 1 pF, Y and VCM_REF at the common mode
vset settle 0 pwl(0 {vdd} 10n {vdd} {10n+edge} 0)
vsetb settleb 0 pwl(0 0 10n 0 {10n+edge} {vdd})
vcm vcm 0 {vdd/2}
* BP from a 1 uA PMOS unit, as in the bias block
ibp bp 0 1u
xbpd bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps sp sn vcm vcm settle settleb vdd vcm bp vdd 0 pseudo_res
csp sp 0 1p
csn sn 0 1p

.control
set num_threads=1
tran 10p 40n
meas tran van_before find v(an) at=9n
meas tran van_after find v(an) at=40n
meas tran vyp_before find v(yp) at=9n
meas tran vyp_after find v(yp) at=40n
meas tran vsp_before find v(sp) at=9n
meas tran vsp_after find v(sp) at=40n
let q_in_fc = (van_after - van_before)*1e-12/1e-15
let q_fb_fc = (vyp_after - vyp_before)*1e-12/1e-15
let q_settle_fc = (vsp_after - vsp_before)*1e-12/1e-15
print q_in_fc q_fb_fc q_settle_fc

* S must start where SETTLE holds it, at VCM_REF
let s_start_error_mv = 1000 * abs(vsp_before - v(vcm)[0])
print s_start_error_mv
.endc
.end
