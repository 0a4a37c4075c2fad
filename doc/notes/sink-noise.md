# Sink noise above the budget

The first sinks (NMOS 4/4 units) made about six times the pair's noise power, and the first noise
estimate read 2.88 uVrms against the 2.5 uVrms limit. The second sinks (2/8 units) met the limit
at 2.00 to 2.18 uVrms, but still carried 1.8 uVrms of it, which left no room for the DC servo's
high-pass capacitors.

## Cause

The sinks carry the pair current plus the cascode current, so at a modest overdrive their gm is close
to the pair's. Their noise is chopped by the output chopper, so what counts is their noise around
20 kHz and its odd harmonics. For a 2/8 unit at 1 uA that is thermal noise and flicker noise in
about equal parts (the flicker corner of a 16 um2 NMOS is well above 20 kHz). The CMFB sense tails
and several mirrors of the bias block share the NB gate line, so the sinks could not take a larger
overdrive from NB without pushing the tails into triode at slow_cold, where their drains sit near
0.24 V.

## Fix

The units were made 2/8 in the first step, which lowered their gm and removed most of the baseband
flicker together with the larger cascodes (see the note on cascode mismatch).

In the second step each unit became two 2/12 devices in series (2/24), which the kit's models only
allow as a stack because their largest L is 20 um. At 1 uA a unit has a gm of 5.4 to 6.2 uS against
9.5 to 10.7 uS for a 2/8 unit, and three times its area, so both the thermal and the flicker part
fall. The sinks take their gate from a line of their own, NS, which one BP unit sets in a diode of
the same stack in the bias block. NB and everything else on it are unchanged. The stack needs about
0.15 V more gate voltage, so the NMOS cascode diode was made 0.42/12 instead of 0.42/8, which
raises the folding nodes F by about 0.08 V and keeps both the sinks and the cascodes saturated.

The block was drawn again with the stacks in the same checkerboard, each unit now two rows of one
column. The first stage meets its transconductance row at 49.7 to 53.4 uS on the extracted layout
(`signoff run signoff/first_stage.toml`).

The operating point with the choppers held in phase 1, on the schematic:

| corner | sink gm per unit | F | sink top device Vds / Vdsat | cascode Vds / Vdsat |
|---|---|---|---|---|
| tt | 5.9 uS | 0.42 V | 0.33 / 0.21 V | 0.23 / 0.08 V |
| slow_cold | 6.2 uS | 0.42 V | 0.34 / 0.19 V | 0.26 / 0.07 V |
| fast_hot | 5.4 uS | 0.43 V | 0.33 / 0.23 V | 0.18 / 0.09 V |

The noise estimate on the extracted core (`signoff sim signoff/frontend.toml
noise --corner tt,slow_cold,fast_hot`):

| corner | 2/8 units | 2/24 stacks | of which sinks |
|---|---|---|---|
| tt | 2.05 uVrms | 1.316 uVrms | 0.88 uVrms |
| slow_cold | 2.00 uVrms | 1.277 uVrms | 0.85 uVrms |
| fast_hot | 2.18 uVrms | 1.438 uVrms | 0.95 uVrms |

The sinks are still the largest single group, ahead of the pair (0.65 to 0.82 uVrms) and the loads
(about 0.5 uVrms).

## Attempts recorded

Schematic runs at fast_hot, NS from a diode of the unit in each case.

| attempt | sink unit | estimate | reason not kept |
|---|---|---|---|
| 1 | 2/16 | 1.67 uVrms | short of the 1.6 uVrms target |
| 2 | 1/16 | 1.52 uVrms | sinks in triode at F = 0.34 V, and the NMOS cascodes' noise rose from 0.06 to 0.26 uVrms a device |
| 3 | 2/20 | 1.57 uVrms | no margin for extraction |
| 4 | 2/8 + 2/8 | 1.54 uVrms | no margin for extraction |
| 5 | 2/8, three in series | 1.37 uVrms | three devices a unit, a taller block than two |
| 6 | 2/12 + 2/12 | 1.41 uVrms | kept |
