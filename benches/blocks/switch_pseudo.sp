Pseudo-resistor and settle device

.option gmin=1e-15 abstol=1e-16

* supplies, common mode, settle and preset off
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vset settle 0 0
vsetb settleb 0 {vdd}
vpresetb presetb 0 {vdd}

* BP from a 1 uA PMOS unit, as in the bias block
ibp bp 0 1u
xbpd bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S held at the common mode, Y stepped
xdut sp sn yp yn settle settleb presetb vcm bp vdd 0 pseudo_res
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
vyp yp 0 {vdd/2} ac 1
vyn yn 0 {vdd/2}

* floating S behind the input capacitors, Y 50 mV above the common mode
xfloat fsp fsn fyp fyn settle settleb presetb vcm bp vdd 0 pseudo_res
cfsp fsp 0 10p
cfsn fsn 0 10p
vfyp fyp 0 {vdd/2+0.05}
vfyn fyn 0 {vdd/2+0.05}

.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
let common = op1.v(vcm)
destroy op1

* Y offsets from S
let offsets = vector(9)
let offsets[0] = -0.2
let offsets[1] = -0.1
let offsets[2] = -0.05
let offsets[3] = -0.025
let offsets[4] = 0
let offsets[5] = 0.025
let offsets[6] = 0.05
let offsets[7] = 0.1
let offsets[8] = 0.2

* passes 0 and 1 at the corner temperature, 2 and 3 at 70 C, settle on in odd passes
let rpseudo = vector(36)
let rsettle = vector(4)
let sfollow = vector(4)
let pass = 0
while pass < 4
  if pass = 2
    option temp=70
  end
  if pass = 1 | pass = 3
    alter vset dc = $&supply
    alter vsetb dc = 0
  else
    alter vset dc = 0
    alter vsetb dc = $&supply
  end

  * small-signal S-Y resistance at 1 mHz, where the capacitance is negligible
  let index = 0
  while index < 9
    let ybias = common + offsets[index]
    alter vyp dc = $&ybias
    alter vyp ac = 1
    alter vsp ac = 0
    ac lin 1 1m 1m
    let conductance = mag(vsp#branch)
    setplot const
    let rpseudo[9*pass + index] = 1/ac1.conductance
    destroy ac1
    let index = index + 1
  end

  * share of the Y offset that reaches a floating S, meaningful only when hot
  op
  let follow = (v(fsp) - v(vcm))/(v(fyp) - v(vcm))
  setplot const
  let sfollow[pass] = op1.follow
  destroy op1

  * small-signal S to VCM_REF resistance, read in the VCM_REF source
  alter vyp dc = $&common
  alter vyp ac = 0
  alter vsp ac = 1
  ac lin 1 1m 1m
  let conductance = mag(vcm#branch)
  setplot const
  let rsettle[pass] = 1/ac1.conductance
  destroy ac1
  let pass = pass + 1
end

* report
let rpseudo_gohm = rpseudo/1e9
let rpseudo_0_gohm = rpseudo_gohm[4]
let rpseudo_50mv_gohm = min(min(rpseudo_gohm[2], rpseudo_gohm[3]), min(rpseudo_gohm[5], rpseudo_gohm[6]))
let rpseudo_200mv_gohm = min(min(rpseudo_gohm[0], rpseudo_gohm[1]), min(rpseudo_gohm[7], rpseudo_gohm[8]))
let rpseudo_settle_50mv_gohm = min(min(rpseudo_gohm[11], rpseudo_gohm[12]), min(rpseudo_gohm[14], rpseudo_gohm[15]))
let rpseudo_70c_0_gohm = rpseudo_gohm[22]
let rpseudo_70c_50mv_gohm = min(min(rpseudo_gohm[20], rpseudo_gohm[21]), min(rpseudo_gohm[23], rpseudo_gohm[24]))
let rpseudo_70c_200mv_gohm = min(min(rpseudo_gohm[18], rpseudo_gohm[19]), min(rpseudo_gohm[25], rpseudo_gohm[26]))
let rpseudo_70c_settle_50mv_gohm = min(min(rpseudo_gohm[29], rpseudo_gohm[30]), min(rpseudo_gohm[32], rpseudo_gohm[33]))
let rsettle_off_gohm = rsettle[0]/1e9
let rsettle_mohm = rsettle[1]/1e6
let rsettle_off_70c_gohm = rsettle[2]/1e9
let rsettle_70c_mohm = rsettle[3]/1e6
print rpseudo_0_gohm rpseudo_50mv_gohm rpseudo_200mv_gohm rpseudo_settle_50mv_gohm
print rpseudo_70c_0_gohm rpseudo_70c_50mv_gohm rpseudo_70c_200mv_gohm rpseudo_70c_settle_50mv_gohm
print rsettle_off_gohm rsettle_mohm rsettle_off_70c_gohm rsettle_70c_mohm
let s_follow_70c = sfollow[2]
print s_follow_70c
.endc
.end
