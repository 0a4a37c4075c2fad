# Records

The records in this folder are made outside CI, because each one takes tens of CPU minutes. Every
record is written by one make target, which runs its bench through `signoff sim` with fixed seeds
and writes one row for every run that was asked for. A run that ends without its figures is kept
as a row with the status `failed` and a note. The first comment lines of a record give the command
that made it and the netlists that signoff used, and the `run` column names the folder of each run,
so you can open its deck, log and waveforms under `build/records/`.

| record | make target | bench | runs |
|---|---|---|---|
| `input_range.csv` | `make input_range` | `chop` of `benches/records.toml`, DC electrode offset of 0 to 10 mV | 6 a corner |
| `held_offset.csv` | `make held_offset` | `held_offset`, choppers held in phase A and then phase B | 10 samples a corner |
| `chload_held.csv` | `make held_offset` | `chload_held`, chopping with PHO1B and PHO2B of the first stage held in phase 1 | 10 samples a corner |
| `offset_dt0.csv` | `make offset_dt0` | `chop` at DT = 0 | 10 samples a corner |
| `cmrr.csv` | `make cmrr` | `cmrr_sim` of `signoff/frontend.toml` | 3 samples a corner |
| `psrr.csv` | `make psrr` | `psrr`, 100 mVpp of 50 Hz on VDD while chopping at DT = 3 | 3 samples a corner |
| `standby.csv` | `make standby` | `standby`, EN low with the clock running | 1 a corner, no mismatch |

`make records` makes all of them. The benches of `benches/records.toml` use the extracted netlist
of the core with its wiring, as the front end's sign-off does, and sample N has seed N, so a sample of a
record is the same draw as that sample of the sign-off's offset row.

## Model records

`make model_records` makes four more records on the real-number model (`model/frontend_model.sv`).
Each first runs the `model` bench of `signoff/frontend.toml` at its corner for the parameters, which
takes 3 to 5 minutes, and then runs the model, which takes seconds.

| record | make target | what runs |
|---|---|---|
| `model_ripple.csv` | `make model_ripple` | 10 s at fast_hot from a zero start with the pair offset of one held-phase sample (`RIPPLE_SAMPLE`, default 4, the worst ripple sample of the sign-off), ripple, gain and offset in a 2 ms window every 100 ms |
| `model_spectrum.csv` | `make model_spectrum` | 4 s at tt with the chop stimulus and noise; gain, THD, SNR, input noise and the 20 kHz tone |
| `model_linearity.csv` | `make model_linearity` | gain and THD at tt for 1 to 35 mVpp, noiseless, from 10 to 14 ms |
| `model_fault.csv` | `make model_fault` | the `model` and `ac` benches at tt on a copy with `tests/faults/miller_cap_double.patch`, beside the product's |

## Running

Run the whole set once the circuit is frozen, from the project's root:

    make records

It takes about 8 CPU hours, or about 1.5 hours with `RECORD_JOBS=5` beside `make cmrr` on an
8-core machine. The times below come from the runs of 2026-12-24 on the extracted core, with the
machine fully loaded. A chop run takes 170 to 180 CPU seconds, and a cmrr or psrr run 780 to 900 CPU
seconds, depending on the corner and on the load of the machine.

| target | runs | CPU time |
|---|---|---|
| `input_range` | 18 chop runs | about 52 minutes |
| `held_offset` | 30 operating points and 30 chop-length runs | about 90 minutes |
| `offset_dt0` | 30 chop runs | about 88 minutes |
| `cmrr` | 9 runs of 21.8 ms | about 120 minutes |
| `psrr` | 9 runs of 21.8 ms | about 126 minutes |
| `standby` | 3 runs of 200 us | about 25 seconds |

The targets take these variables:

| variable | default | meaning |
|---|---|---|
| `CORNERS` | `tt slow_cold fast_hot` | corners to run |
| `SAMPLES` | `10` | mismatch samples a corner (signoff takes 0 or at least 2) |
| `OFFSETS` | `0,2m,4m,6m,8m,10m` | differential electrode offsets in V for `input_range` |
| `RECORD_JOBS` | `3` | cores given to `signoff sim` |
| `RECORDS` | `doc/records` | folder of the record files |
| `RECORD_OUT` | `build/records` | folder of the runs |
| `SCHEMATIC` | empty | set to 1 to simulate the schematic of the drawn core |

To try a target without touching the records, send its output to a scratch folder:

    make input_range CORNERS=tt OFFSETS=0,5m,10m RECORDS=build/records/shakedown RECORD_OUT=build/records/shakedown

`make cmrr CORNERS="slow_cold fast_hot"` runs only those corners and keeps the rows of the others.
The other targets rewrite their whole record. `cmrr` and `psrr` always take 3 samples a corner, and
`standby` runs without mismatch, whatever `SAMPLES` says.

## Columns

| column | meaning |
|---|---|
| `electrode_offset_mv` | DC offset between the two electrode sources, behind the electrode model |
| `out_cm_mv`, `out_dc_mv` | output common mode and differential output DC, over one 500 Hz period from 2 ms |
| `gain_db`, `ripple_mvpp`, `offset_uv` | as printed by `scripts/chop_measure.py` for the chop bench |
| `out_offset_a_mv`, `out_offset_b_mv` | differential output at the operating point, choppers held in phase A or B |
| `s_offset_a_mv`, `s_offset_b_mv` | differential voltage of the summing nodes in the same operating points |
| `supply_gain_db` | differential output at 50 Hz over the 50 Hz amplitude on VDD |
| `psrr_db` | supply rejection referred to the input, `gain_db` minus `supply_gain_db` |
| `out_cm_supply_gain_db` | output common mode at 50 Hz over the 50 Hz amplitude on VDD |
| `standby_na` | average current from VDD into the IP from 100 to 200 us with EN low |
| `standby_drift_na` | standby current over 150 to 200 us minus that over 100 to 150 us, zero once settled |
| `ibias_na` | current that the IBIAS pin sinks from the bench source with EN low |
| `cpu_s` | CPU seconds of the ngspice run |

With the choppers held, the DC loop closes through the pseudo-resistors, which carry only
femtoamperes, so the summing nodes settle where the first stage is balanced but the outputs can sit
some way from them. The summing-node columns give the input-referred offset of each phase, and they
are the better figure for a datasheet. At slow_cold an operating point can need ngspice's transient
fallback, which stops short of DC. Such a run is recorded with the status `doubtful` and is left out
of the worst values that the target prints.

## Supply rejection and standby current

The `psrr` bench is the `cmrr_sim` bench with the disturbance moved from the electrodes to the supply.
The electrodes sit at a steady 0.9 V with the 500 Hz tone on top, and VDD carries 100 mVpp of 50 Hz
around the corner's supply. The bench current keeps its own fixed supply, so only the VDD pin is
disturbed. The phase generator's bridge outputs also stay at the corner's supply. The measurement
(`scripts/psrr_measure.py`) reads the last whole 50 Hz period, from 1.8 ms. No sign-off row reads it. The output common mode
follows VCM_REF, which is VDD/2, so `out_cm_supply_gain_db` is close to -6 dB.

The `standby` bench holds EN low while the 2.56 MHz clock runs into the phase generator, which stays
in reset. The current is averaged over a 200 us transient rather than read from an operating point,
because a failed operating point turns into a transient one without notice. With EN low the bias block opens
its input diode and pulls the IBIAS pin to VDD, so the bench feeds the pin from a PMOS mirror on a
supply of its own at the corner's VDD, as a chip's bias generator would, and `ibias_na` is what that
mirror still pushes into the pin. An ideal current source would force its 5 uA into any pin level
and could not show the pin switching off. The phase generator runs in d_cosim without a supply pin,
so its leakage is not in `standby_na`. An operating
point of the fast_hot deck with a separate supply for each block put 719 of its 721 nA in the clock
buffers.
