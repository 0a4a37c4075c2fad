# Gain reading that rose with the electrode offset

The input range record read 39.84, 40.10 and 40.34 dB at 0, 4 and 8 mV of DC electrode offset at
slow_cold, 0.16 dB from the limit at 8 mV. The circuit's gain does not change with the offset. The
reading did.

## Cause

At the operating point the choppers are parked, so Cin carries no DC and each electrode starts at
the full offset. Once chopping starts, CHin and Cin load the electrodes like a resistor of about
1.1 MOhm a side at slow_cold (1/(4 fchop Cin) with Cin high), and the electrodes' 47 nF discharges
through their 51 kOhm with a time constant of about 2.3 ms. The output DC follows at the gain of 100.
In a chop run of 8 ms at 4 mV the electrode DC fell from 3.871 mV (2 to 4 ms) to 3.830 mV (6 to 8 ms)
and the output's slope from -2.08 to -0.31 mV/ms.

`scripts/chop_measure.py` read the gain as the 500 Hz phasor of the one period from 2 to 4 ms, which
starts at a zero crossing of the input sine. A ramp of slope s over that period adds s T / pi in
phase with the sine: 1.3 mV on 49 mV at 4 mV of offset, +0.23 dB. A negative offset gives a rising
output and reads low by as much. The output slope is 0.52 mV/ms per mV of offset, so the error grows
linearly with the offset, as the record did.

The other candidates were ruled out in the same runs. With the fitted reading the gain moves by
0.011 dB up to 8 mV, so neither charge through Cfb at the CHfb edges, the CHin gap with A floating,
nor the CMFB sense pairs (the output common mode moved by 10 to 20 mV) act on it. A chop run with the
pseudo-resistors replaced by linear 1 TOhm resistors showed the same output slope.

## Fix

`chop_measure.py` now fits a constant, a ramp and the 500 Hz harmonics by least squares over the
window and reads the gain from that fit. What the ramp leaves of a 2.3 ms exponential is under
0.005 dB at 4 mV. A cubic drift term was tried and dropped, because over one period it trades signal
into the polynomial.

A ramp is not orthogonal to the 20 kHz ripple, though, so a ripple of a few mVpp with an unlucky phase
pulled the fitted ramp and, through it, the 500 Hz phasor: 11 mVpp read the gain 0.2 dB low on the
first extracted core, whose 500 Hz amplitude was the same as without the ripple. The fit therefore
runs on the mean over one chopping period taken at every time point. That box has zeros at 20 kHz and
all its harmonics and weights the input and the output alike at 500 Hz, so the gain keeps. The chop
bench's run ends one chopping period after its window for this. The ripple is read against the
fitted drift alone, because folding the residual by chopping period cancels every 500 Hz harmonic.
The model's figures are read the same way. A test puts triangles and squares of several phases on a
known signal. The new row `gain_electrode_offset`
holds the gain at 4 mV of offset to 39.5 to 40.5 dB at every corner, beside the locked row at zero.

| corner | electrode offset | output slope (mV/ms) | gain, one-period phasor (dB) | gain, fitted (dB) |
|---|---|---|---|---|
| slow_cold | 0 | 0.04 | 39.841 | 39.846 |
| slow_cold | +4 mV | -2.08 | 40.080 | 39.850 |
| slow_cold | +8 mV | -4.23 | 40.318 | 39.858 |
| slow_cold | -4 mV | +2.17 | 39.605 | 39.850 |
| tt | +4 mV | | 40.084 | 39.871 |
| fast_hot | +4 mV | | 40.063 | 39.875 |

The runs are on the schematics, because the first stage's layout was being redrawn:
`signoff sim signoff/frontend.toml chop --corner slow_cold --schematic --samples 0 --at electrode_offset=0,4e-3,8e-3,-4e-3 -j 2 --out build/benches/gain_offset_sc`
and `signoff sim signoff/frontend.toml chop --corner tt,slow_cold,fast_hot --schematic --samples 0 --at electrode_offset=4e-3 -j 2 --out build/benches/gain_4mv`.
The one-period readings are the same tables measured with the previous `chop_measure.py`. The 8 ms
runs (`build/benches/explore/run_base` and `run_linear`) use a copy of the chop deck that runs longer
and saves the electrode nodes.
