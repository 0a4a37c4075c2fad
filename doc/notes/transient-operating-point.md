# Held-phase benches on a transient operating point

At slow_cold, with the schematics of the present circuit and 500 Newton iterations, three of the ten
`op` commands of the ac bench fell back to a transient operating point. VCM_REF came out 467 mV below
VDD/2 (0.34 V instead of 0.81 V), yet S minus VCM_REF read zero where the hold worked, because the
hold makes S follow VCM_REF whatever its level. The run ended with exit code 0 and printed its phase
margins.

## Cause

When plain Newton iterations, gmin stepping and source stepping all fail, ngspice 45 runs a transient
of 10 us from zero and takes its last point as the operating point. The log then holds these lines,
and nothing else marks the run:

    Warning: source stepping failed
    Note: Transient op started
    Note: Transient op finished successfully

VCM_REF is a 225 kOhm tap with 240 pF of decoupling (54 us), so 10 us leaves it far from VDD/2, and
every level derived from it (S through the hold, the CMFB reference, the settle gates) with it.
`tests/cases/op/tap_fallback.sp` reproduces this on the tap alone: with the DC methods switched off,
ngspice leaves the tap 673 mV below VDD/2.

The summing nodes see less than 1e-15 S with SETTLE and PRESET off, and the settle bias runs on a few
nA, so Newton needs many iterations. At slow_cold the ac bench needed more than 500.

## Fix

- `scripts/op_check.py` fails a run whose log holds `Note: Transient op started`, and names the
  progress line before it. It is the post of the ac bench and the first post of the noise bench, and
  `scripts/model_bench.py` applies it to the logs of its held-phase decks (`benches/model/blocks.sp`,
  `benches/model/held.sp` and the noise deck).
- Each held-phase deck prints `vcm_ref_error_mv`, the magnitude of VCM_REF minus VDD/2 (ac: the worst
  of the ten operating points, for the loop and for the settle probe's own bias; noise: the worse held
  phase). The rows `vcm_ref_ac` and `vcm_ref_noise` hold it to 3 mV.
- The ac, noise and model held decks allow 2000 Newton iterations. At slow_cold the ac bench fell back
  with 500 and did not with 1000 or 3000.

The limit of 3 mV comes from the tap itself. The enable switches of the divider (PMOS at the top,
NMOS at the bottom) leave the unloaded tap about 1 mV below VDD/2, and the settle replica's 4 nA drops
about another 1 mV across the 225 kOhm tap:

| corner | unloaded tap (mV) | replica current (nA) | with the replica (mV) | ac and noise benches (mV) |
|---|---|---|---|---|
| tt | -0.86 | 4.40 | -1.75 | 1.75 |
| slow_cold | -1.00 | 4.20 | -1.93 | 1.93 |
| fast_hot | -0.84 | 3.73 | -1.52 | 1.52 |

The tap figures come from a deck of the bias block alone, with and without a `pseudo_res` on its tap
(`build/benches/explore/vcm_tap`). The bench figures come from
`signoff sim signoff/frontend.toml ac --corner tt,slow_cold,fast_hot --schematic -j 2 --out build/benches/ac_final`
and the same command for `noise` (`build/benches/noise_final`), with no transient operating point in
any log. Both are on the schematics, because the first stage's layout was being redrawn.

The guard found one more case once the model bench ran it at every corner. The model's block deck
(`benches/model/blocks.sp`), which measures the pseudo-resistors with their own bias block, fell back
at slow_cold with the default iteration limit and left its probe's VCM_REF 466 mV low, so the model's
slow_cold Rp and settle resistance had come from an unsettled operating point. It now allows 2000
iterations like the other held decks, and the capacitor measurement through the core has a deck of
its own (`benches/model/array.sp`), with the first stage switched off, because the biased stage with
held outputs did not converge at slow_cold either. Runs: `signoff sim signoff/frontend.toml model
--corner slow_cold --out build/work/model_slow_cold`, no fallback in any log.
