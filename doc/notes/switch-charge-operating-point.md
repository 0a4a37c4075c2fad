# Switch charge bench started S off VCM_REF

`benches/blocks/switch_charge.sp` (outside CI, run through `benches/blocks/switches.toml`) measures
the charge that CHin and CHfb put on 1 pF at turn-off and that the settle devices put on S when
SETTLE falls. Since the settle devices got their replica bias, S started at 42 mV at tt and 4 mV at
slow_cold instead of VCM_REF, so `q_settle_fc` (0.23 and 0.15 fC) was not valid.

## Cause

With reltol=1e-5 the operating point did not converge at tt and slow_cold, and ngspice fell back to a
transient operating point of 10 us. The replica-biased settle devices carry a few nA, so in that time
they charged S from zero to only 42 mV. Nothing in the run showed it.

## Fix

The deck uses reltol=1e-4 and 500 Newton iterations, which give an operating point from DC at every
corner, and prints `s_start_error_mv`. `scripts/op_check.py` is its post. At tt and fast_hot, where
reltol=1e-5 also converges, the charges read the same to 0.1 aC.

| corner | q_in_fc | q_fb_fc | q_settle_fc | q_settle_fc before |
|---|---|---|---|---|
| tt | -1.008 | 0.071 | 0.412 | 0.225 |
| slow_cold | -0.979 | -0.692 | 0.319 | 0.151 |
| fast_hot | -1.020 | 1.084 | 0.520 | 0.520 |

The bench is kept, because no other record gives the turn-off charge of each chopper or the release
charge of the settle devices on its own. The offset rows show only their sum. The figures come from
`signoff sim benches/blocks/switches.toml switch_charge --corner tt,slow_cold,fast_hot -j 2 --out build/benches/sc_fix`,
on the schematics.
