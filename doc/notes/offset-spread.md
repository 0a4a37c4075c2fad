# Residual offset spread

A run of 100 fixed-seed mismatch samples at tt (`signoff sim signoff/frontend.toml chop --corner tt
--samples 100`, schematic, before this change) gave a standard deviation of 14.0 uV and three samples
beyond the 30 uV limit (samples 17, 60 and 82 at +39.9, -38.0 and -31.1 uV), none with a large
ripple. The ten samples of CI passed only because their seeds missed those cases.

## Cause

The kit models mismatch as a threshold shift of each device (`sw_mm_vth0` over the square root of W
L). So the offset is close to linear in each device's shift, and a source in series with one gate
gives that device's sensitivity exactly. `make offset_sensitivity` does this for one device of every
group in turn (1 mV for the amplifier devices, 10 mV for the switches), takes the change of output DC
over the measured gain, and scales it by the device's own sigma and the number of like devices.

| device group | uV per mV | sigma of one device, mV | devices | share, uV |
|---|---|---|---|---|
| NMOS cascodes 16/4 | 20.5 | 0.42 | 2 | 12.2 |
| CHin PMOS 7/0.35 | -0.36 | 7.0 | 4 | 5.1 |
| input pair 20/1 | 0.46 | 2.4 | 8 | 3.2 |
| PMOS cascodes 16/4 | 1.31 | 1.36 | 2 | 2.5 |
| load sources 4/4 | -0.44 | 2.7 | 4 | 2.4 |
| CHin NMOS 4/0.15 | -0.09 | 7.0 | 4 | 1.2 |
| sinks 2/8 | 0.45 | 0.84 | 10 | 1.2 |
| all others | | | | under 0.3 |
| root sum of squares | | | | 14.1 |

The sum agrees with the 14.0 uV of the 100 samples, so the table accounts for the spread. The NMOS
cascodes dominate. Their mismatch moves the folding nodes by a different amount in each chopper phase,
and the drain conductance at F (1.24 uS a side, three quarters of it from the L = 1 input pair) turns
that into a baseband current error of about 2 percent of gm1.

## Fix

- Input pair 40/2 in place of 20/1. The same W/L keeps gm1 and the weak-inversion headroom, halves the
  pair's drain conductance and halves its own mismatch. The larger gate adds about 0.5 pF at each
  summing node, 5 percent of Cin.
- NMOS cascodes 32/8 in place of 16/4, which halves their mismatch at the same W/L.
- CHin PMOS 3.5/0.35 in place of 7/0.35. Its charge mismatch scales with the square root of its area.
  The input chopper's on-resistance stays within its row (below 5 kOhm at slow_cold).

After the change the same analysis predicts 6.1 uV, with the NMOS cascodes at 3.9, the CHin PMOS at
2.6, the PMOS cascodes at 2.5 and the loads at 2.2 uV (`make offset_sensitivity`, schematic, tt).
`make offset100` records every sample of the 100 at tt on the extracted core in
`doc/records/offset100.csv`.
