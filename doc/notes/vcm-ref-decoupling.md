# SETTLE and PRESET edges on an undecoupled VCM_REF

VCM_REF was a bare 225 kOhm tap of the bias divider with about 10 fF of wiring on it. Each release of
PRESET and SETTLE put a spike of a few hundred millivolts on it, which reached the summing nodes through
the settle devices and the output common mode through the CMFB reference. Before the fix, settle_ms was
1.7 ms at tt because the spike at the SETTLE release moved the output common mode by more than 10 mV.

## Cause

The wells of the settle and preset devices sit at VCM_REF, so their gates couple to it through the
gate-to-well capacitance as the gates swing. The SETTLE release put about 60 to 80 fC on VCM_REF, and
the PRESET release about 15 fC.

## Fix

VCM_REF is decoupled inside the bias block by 36 LVT NMOS gate capacitors (W = 40 um, L = 20 um, about
6.7 pF each, 240 pF in all), sized so that 80 fC moves VCM_REF by about 0.3 mV. LVT devices are used
because their channel stays inverted at 0.81 V (slow_cold), and a gate capacitor takes about a quarter
of the area of MIM units. The divider is unchanged, so the time constant is about 54 us at tt and
61 us at slow_cold.

After an EN rise from the disabled state, VCM_REF is therefore still about 30 mV low at the PRESET
release at slow_cold, and the settle devices must carry S after it until SETTLE is released. The
grounded-gate settle devices could not. S was left 18 mV below VCM_REF and the ripple after start-up in
the offset case rose from 13 to 52 mVpp. With the replica-biased LVT settle devices of the present
`pseudo_res`, S is within 0.3 mV of VCM_REF at the SETTLE release and the ripple is 13.7 mVpp.
A 56 kOhm tap (one divider unit a side, about 6 uA more supply current) was also run (`final_CORNER`),
but it is not needed with the present settle devices and was not kept.

## Results

The step is the largest excursion of VCM_REF from its level 20 ns before the edge, within 300 ns after
it, taken over the bench's three cases.

| design | corner | PRESET release | SETTLE release | run |
|---|---|---|---|---|
| no capacitor, grounded-gate settle devices | tt | 198 to 202 mV | 572 to 577 mV | `before_tt` |
| 240 pF, grounded-gate settle devices | tt | 0.07 to 0.15 mV | 0.33 mV | `after_tt` |
| 240 pF, grounded-gate settle devices | slow_cold | 0.06 to 0.24 mV | 0.29 mV | `after_slow_cold` |
| 240 pF, grounded-gate settle devices | fast_hot | 0.08 to 0.13 mV | 0.36 mV | `after_fast_hot` |
| no capacitor, replica-biased settle devices | tt | 276 mV | 369 mV | `scratch/v_nocap_long_tt` |
| no capacitor, replica-biased settle devices | slow_cold | 233 mV | 358 mV | `scratch/v_nocap_long_sc` |
| 240 pF, replica-biased settle devices | tt | 0.07 to 0.15 mV | 0.16 mV | `final2_tt` |
| 240 pF, replica-biased settle devices | slow_cold | 0.06 to 0.24 mV | 0.18 mV | `final2_slow_cold` |
| 240 pF, replica-biased settle devices | fast_hot | 0.08 to 0.13 mV | 0.14 mV | `final2_fast_hot` |

| corner | settle_ms | settle_enrise_ms | ripple_offset_mvpp |
|---|---|---|---|
| tt | 0.3 | 0.25 | 10.7 |
| slow_cold | 0.35 | 0.25 | 12.2 |
| fast_hot | 0.3 | 0.2 | 9.4 |

Runs are folders under `build/startup`. Each one named after a corner without `scratch/` was made by
`signoff sim signoff/frontend.toml startup --corner CORNER -j 1 --out build/startup/RUN`, on the
extracted layout of the five drawn blocks and the schematics of the rest, and its post script was run
again by hand with `--scenario enrise=1e-7`. The `scratch/` runs are the offset case alone, made from
the generated deck of a signoff run with the bias block edited. The 13 and 13.7 mVpp above are the
peak-to-peak differential output over the last 0.3 ms of `scratch/off_nocap_sc` and
`scratch/v_cap_long_sc`, and the 52 mVpp is ripple_offset_mvpp of `after_slow_cold`. The runs
`before_tt`, `after_CORNER` and `scratch/off_*` used the grounded-gate settle devices.
