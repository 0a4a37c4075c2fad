# EN-rise case not starting from the latch state

The startup bench's EN-rise case was meant to start from S and OUT at the supply, but it set them with
`.ic` and then held EN low for 200 us. PRESET and DISABLE discharged both in that time, so the output
common mode was 0.17 V when EN rose (review item A8) and the latch state was never exercised.

## Cause

While EN is low, DISABLE pulls VCM_REF, OUT and O to VSS. S cannot stay at the supply either, because
the wells of the preset and settle devices sit at VCM_REF and clamp S about a diode above it. The state
that the case describes can only exist with the circuit enabled.

## Fix

The case now starts enabled, with S and OUT at the supply and O at VSS (the state that holds OUT high
with this output stage). EN is low for only 10 ns, which resets the phase generator, and rises at
100 ns. The bench prints the levels at the EN rise as `enrise_sp_start_v`, `enrise_sn_start_v`,
`enrise_outp_start_v` and `enrise_outn_start_v`. The scenario's time zero is 1e-7 s in the post line.
The case settles in about 0.25 ms, most of it VCM_REF coming down from about 1.6 V, where the forced S
had pulled it through the well diodes of the settle and preset devices.

| corner | S at EN rise | OUT at EN rise | supply | settle_enrise_ms |
|---|---|---|---|---|
| tt | 1.781 V | 1.730 V | 1.80 V | 0.25 |
| slow_cold | 1.596 V | 1.589 V | 1.62 V | 0.25 |
| fast_hot | 1.955 V | 1.867 V | 1.98 V | 0.2 |

These come from the extracted layout of the five drawn blocks (schematics for the rest), runs
`signoff sim signoff/frontend.toml startup --corner CORNER -j 1 --out build/startup/final2_CORNER`,
with `scripts/startup_measure.py` run by hand with `--scenario enrise=1e-7`.
