#!/usr/bin/env python3
# Long records on the real-number model

import argparse
import csv
import datetime
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chop_measure import MeasureError, phasor, resample  # noqa: E402
from model_bench import NOISE_BAND_HZ, SIGNAL_HZ, BenchError, build_model, chopped_figures, run_model  # noqa: E402

CHOP_HZ = 20000.0


def log(message):
    print(f"model_records: {message}", flush=True)


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: not 'name value': {line}")
        values[fields[0]] = float(fields[1])
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def held_pair_offset(record, corner, sample):
    """Pair offset and the rest from the held-phase record, as the model bench takes them."""
    lines = [line for line in Path(record).read_text().splitlines() if line and not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["corner"] == corner and row["sample"] == str(sample):
            if row["status"] != "ok":
                raise BenchError(f"{record}: {corner} sample {sample} has status {row['status']}")
            out_a = float(row["out_offset_a_mv"]) * 1e-3
            out_b = float(row["out_offset_b_mv"]) * 1e-3
            return (out_b - out_a) / 2, -(out_a + out_b) / 2
    raise BenchError(f"{record} has no {corner} sample {sample}")


def write_record(path, command, comments, header, rows):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by scripts/model_records.py ({stamp}): {command}\n")
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    log(f"wrote {path}")


def ripple_record(binary, params, folder, seconds, every_ms):
    """Ripple and output offset in a 2 ms window every every_ms, from a zero start."""
    table = run_model(binary, params, folder / "ripple.txt", mode="chop", stop_ms=seconds * 1e3 + 0.1,
                      record_from_ms=1.99, window_ms=2.08, window_every_ms=every_ms)
    rows = []
    starts = 2.0e-3 + every_ms * 1e-3 * np.arange(int((seconds * 1e3 - 2.0) // every_ms))
    for start in starts:
        inside = (table["time"] >= start - 1e-5) & (table["time"] <= start + 2.07e-3)
        figures = chopped_figures({name: values[inside] for name, values in table.items()}, start)
        rows.append([f"{start:.4f}", f"{figures['ripple_mvpp']:.4g}", f"{figures['gain_db']:.4f}",
                     f"{figures['offset_uv']:.4g}"])
    return rows


def spectrum_record(binary, params, folder, seconds):
    """Output spectrum of the chop stimulus with noise, one chopping period in eight a sample."""
    table = run_model(binary, params, folder / "spectrum.txt", mode="chop", stop_ms=50 + seconds * 1e3,
                      record_from_ms=50, decimate=32)
    step = float(np.mean(np.diff(table["time"])))
    vout = table["vout"] - np.mean(table["vout"])
    window = np.hanning(len(vout))
    spectrum = np.abs(np.fft.rfft(vout * window)) ** 2 * 2 / (np.sum(window ** 2) / step)
    frequency = np.fft.rfftfreq(len(vout), step)
    resolution = frequency[1] - frequency[0]
    np.savetxt(folder / "spectrum_density.txt", np.column_stack([frequency, np.sqrt(spectrum)]),
               header="frequency_hz output_v_per_rthz", comments="")

    def tone_power(hz):
        near = np.abs(frequency - hz) <= 3 * resolution
        return float(np.sum(spectrum[near]) * resolution)

    signal = tone_power(SIGNAL_HZ)
    harmonics = sum(tone_power(k * SIGNAL_HZ) for k in range(2, 6))
    band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    tones = np.zeros_like(frequency, dtype=bool)
    for k in range(1, 3):
        tones |= np.abs(frequency - k * SIGNAL_HZ) <= 3 * resolution
    noise = float(np.sum(spectrum[band & ~tones]) * resolution)
    gain = math.sqrt(signal) / (0.5e-3 / math.sqrt(2))
    return {
        "signal_vrms": math.sqrt(signal),
        "gain_db": 20 * math.log10(gain),
        "thd_db": 10 * math.log10(harmonics / signal) if harmonics > 0 else -math.inf,
        "snr_db": 10 * math.log10(signal / noise),
        "input_noise_uvrms": math.sqrt(noise) / gain * 1e6,
        "chop_tone_mvrms": math.sqrt(tone_power(CHOP_HZ)) * 1e3,
    }


def linearity_record(binary, params, folder, amplitudes_mvpp):
    rows = []
    for amplitude in amplitudes_mvpp:
        table = run_model(binary, params, folder / "linearity.txt", mode="chop", stop_ms=14.05, record_from_ms=9.99,
                          amplitude=amplitude * 0.5e-3)
        grid, wave = resample(table, 10.0e-3, 14.0e-3, 20e-9)
        fundamental = abs(phasor(grid, wave["vout"], SIGNAL_HZ))
        gain = fundamental / abs(phasor(grid, wave["vin"], SIGNAL_HZ))
        harmonics = math.sqrt(sum(abs(phasor(grid, wave["vout"], k * SIGNAL_HZ)) ** 2 for k in range(2, 6)))
        thd = 20 * math.log10(harmonics / fundamental) if harmonics > 0 else -999.0
        rows.append([f"{amplitude:g}", f"{20 * math.log10(gain):.4f}", f"{thd:.1f}",
                     f"{float(np.max(np.abs(wave['vout']))) * 1e3:.1f}"])
        log(f"{amplitude:g} mVpp: gain {20 * math.log10(gain):.3f} dB, THD {thd:.1f} dB")
    return rows


def main():
    parser = argparse.ArgumentParser(description="long records on the real-number model")
    parser.add_argument("record", choices=["ripple", "spectrum", "linearity"])
    parser.add_argument("--params", required=True, help="model_params.txt of a model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--output", required=True, help="record to write")
    parser.add_argument("--command", required=True, help="make target that made the record")
    parser.add_argument("--held-record", help="held-phase record for the pair offset of one sample")
    parser.add_argument("--sample", type=int, help="sample of the held-phase record")
    parser.add_argument("--seconds", type=float, default=10.0)
    parser.add_argument("--every-ms", type=float, default=100.0)
    parser.add_argument("--amplitudes", default="1,2,5,10,15,20,25,28,30,35")
    args = parser.parse_args()

    folder = Path(args.out)
    output = Path(args.output)
    try:
        parameters = read_parameters(args.params)
        comments = [f"model parameters from {args.params} ({args.corner})"]
        if args.held_record:
            if args.sample is None:
                raise BenchError("--held-record needs --sample")
            parameters["vos_pair"], parameters["vos_res"] = held_pair_offset(args.held_record, args.corner, args.sample)
            comments.append(f"pair offset {parameters['vos_pair'] * 1e3:.4g} mV and remaining offset "
                            f"{parameters['vos_res'] * 1e6:.4g} uV from {args.held_record}, "
                            f"{args.corner} sample {args.sample}")
        folder.mkdir(parents=True, exist_ok=True)
        params = folder / "model_params.txt"
        write_parameters(params, parameters)
        binary = build_model(folder / "model")

        if args.record == "ripple":
            log(f"ripple over {args.seconds:g} s from a zero start")
            rows = ripple_record(binary, params, folder, args.seconds, args.every_ms)
            comments.append(f"chop stimulus (500 Hz, 1 mVpp through the electrode model) from reset, "
                            f"a 2 ms window every {args.every_ms:g} ms")
            write_record(output, args.command, comments, ["window_start_s", "ripple_mvpp", "gain_db", "offset_uv"],
                         rows)
        elif args.record == "spectrum":
            log(f"spectrum of {args.seconds:g} s")
            figures = spectrum_record(binary, params, folder, args.seconds)
            comments.append(f"chop stimulus with noise, {args.seconds:g} s from 50 ms, Hann window; the density "
                            f"is in {folder / 'spectrum_density.txt'}")
            write_record(output, args.command, comments, ["figure", "value"],
                         [[name, f"{value:.4g}"] for name, value in figures.items()])
        else:
            amplitudes = [float(value) for value in args.amplitudes.split(",")]
            rows = linearity_record(binary, params, folder, amplitudes)
            comments.append("500 Hz differential amplitude swept behind the electrode model, noiseless, "
                            "10 to 14 ms after reset; the model's only nonlinearity is its output limit "
                            "of 1.5 V, an assumed value")
            write_record(output, args.command, comments, ["input_mvpp", "gain_db", "thd_db", "peak_output_mv"], rows)
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        write_record(output, args.command, [f"failed: {error}"], ["status"], [["failed"]])
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
