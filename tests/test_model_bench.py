# Model bench and model record tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fault_record  # noqa: E402
import model_bench  # noqa: E402
import model_records  # noqa: E402

NETLIST = """\
.subckt second_stage OP ON OUT_P OUT_N VCM_REF NB BP CMC ENABLE DISABLE VDD VSS
xoutcp1 OUT_P MP sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcp2 MP OUT_P sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutcn1 OUT_N MN sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xoutrp MP OP VSS sky130_fd_pr__res_high_po_0p35 l=7
.ends
"""


def write_held_ac(path, a0, unity_hz, second_hz, balance, feedback, sign=-1):
    """Held-phase response of an OTA with one pole at unity_hz / a0 and one at second_hz."""
    frequency = np.logspace(-2, 7, 91)
    s = 2j * math.pi * frequency
    first_hz = unity_hz / a0
    ota = sign * a0 / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))
    columns = [frequency, ota.real, ota.imag, np.full_like(frequency, balance), np.zeros_like(frequency),
               np.full_like(frequency, feedback), np.zeros_like(frequency)]
    header = "frequency ota_re ota_im balance_re balance_im feedback_re feedback_im"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


# OTA fit

@pytest.mark.parametrize("unity_hz, second_hz", [(530e3, 2.8e6), (250e3, 6e6)])
def test_ota_parameters_known_answer(tmp_path, unity_hz, second_hz):
    print(f"fitting an OTA of {unity_hz:g} Hz unity gain and a second pole at {second_hz:g} Hz")
    write_held_ac(tmp_path / "held_ac.txt", 3e6, unity_hz, second_hz, 0.1, -0.9)
    fit = model_bench.ota_parameters(tmp_path / "held_ac.txt")
    assert fit["a0"] == pytest.approx(3e6, rel=0.01)
    assert fit["unity_hz"] == pytest.approx(unity_hz, rel=0.03)
    assert fit["f2"] == pytest.approx(second_hz, rel=0.1)
    assert fit["balance"] == pytest.approx(0.1)
    assert fit["feedback"] == pytest.approx(-0.9)


def test_ota_parameters_reject_a_non_inverting_ota(tmp_path):
    print("an OTA of the wrong sign must not give a second pole")
    write_held_ac(tmp_path / "held_ac.txt", 3e6, 530e3, 2.8e6, 0.1, -0.9, sign=1)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_parameters(tmp_path / "held_ac.txt")


def test_ota_parameters_garbled(tmp_path):
    print("a held response without its columns must fail")
    (tmp_path / "held_ac.txt").write_text("frequency ota_re\n1 2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_parameters(tmp_path / "held_ac.txt")


def test_summing_node_capacitance(tmp_path):
    print("cp from the charge balance: 10 pF x 0.1 + 0.1 pF x -0.9 = 0.91 pF")
    write_held_ac(tmp_path / "held_ac.txt", 3e6, 530e3, 2.8e6, 0.1, -0.9)
    blocks = "\n".join(f"{name} = {value}" for name, value in
                       [("cin_f", 10e-12), ("cfb_f", 0.1e-12), ("miller_f", 15e-12), ("rp_ohm", 1e13),
                        ("rsettle_ohm", 2e7), ("rpreset_ohm", 4e5)])
    held = "out_offset_a_v = 1.0e-3\nout_offset_b_v = -3.0e-3\n"
    values = model_bench.model_parameters(blocks, held, tmp_path / "held_ac.txt", 2.0)
    assert values["cp"] == pytest.approx(0.91e-12, rel=1e-6)
    assert values["gm1"] == pytest.approx(2 * math.pi * 530e3 * 15e-12, rel=0.03)
    assert values["vos_pair"] == pytest.approx(-2.0e-3)
    assert values["vos_res"] == pytest.approx(1.0e-3)
    assert values["noise_density"] == pytest.approx(2e-6 / math.sqrt(999.5))


def test_missing_figure_fails():
    print("a block log without its figure must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("cfb_f = 1e-13\n", "cin_f")


def test_miller_lines():
    print("the Miller capacitors of one side, either terminal first")
    lines = model_bench.miller_lines(NETLIST)
    assert len(lines) == 2
    assert lines[0].split()[1:3] == ["top", "bottom"]
    assert lines[1].split()[1:3] == ["bottom", "top"]
    with pytest.raises(model_bench.BenchError):
        model_bench.miller_lines(NETLIST.replace("second_stage", "third_stage"))


# The model itself

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print(f"building the model in {folder}")
    return model_bench.build_model(folder)


def model_params(folder, **values):
    defaults = {"cin": 10e-12, "cfb": 0.1e-12, "cp": 1e-12, "gm1": 50e-6, "cm": 15e-12, "a0": 1e7, "f2": 3e6,
                "vos_pair": 0.0, "vos_res": 0.0, "noise_density": 0.0}
    defaults.update(values)
    path = folder / f"params_{len(list(folder.glob('params_*')))}.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in defaults.items()))
    return path


@pytest.mark.parametrize("ratio", [100, 50])
def test_model_gain_follows_the_capacitor_ratio(tmp_path, model_binary, ratio):
    print(f"chopped model gain with Cin/Cfb = {ratio}")
    params = model_params(tmp_path, cfb=10e-12 / ratio)
    gain_db = model_bench.model_chop(model_binary, params, tmp_path)["gain_db"]
    assert gain_db == pytest.approx(20 * math.log10(ratio), abs=0.25)


def test_model_bandwidth_known_answer(tmp_path, model_binary):
    print("held bandwidth against beta x gm1 / (2 pi Cm)")
    params = model_params(tmp_path)
    beta = 0.1e-12 / (10e-12 + 0.1e-12 + 1e-12)
    expected = beta * 50e-6 / (2 * math.pi * 15e-12)
    assert model_bench.model_bandwidth(model_binary, params, tmp_path) == pytest.approx(expected, rel=0.1)


def test_model_ripple_from_pair_offset(tmp_path, model_binary):
    print("a 2 mV pair offset gives a triangle of about gm1 Vos / (2 fchop Cm) at the output")
    quiet = model_bench.model_chop(model_binary, model_params(tmp_path), tmp_path)["ripple_mvpp"]
    offset = model_bench.model_chop(model_binary, model_params(tmp_path, vos_pair=2e-3), tmp_path)["ripple_mvpp"]
    triangle_mvpp = 50e-6 * 2e-3 / (2 * 20e3 * 15e-12) * 1e3
    assert quiet < 5
    assert offset == pytest.approx(triangle_mvpp, rel=0.5)


def test_model_noise_known_answer(tmp_path, model_binary):
    print("input noise of 100 nV/rtHz over 999.5 Hz is 3.16 uVrms")
    params = model_params(tmp_path, noise_density=100e-9)
    noise = model_bench.model_noise(model_binary, params, tmp_path, 20 * math.log10(100 * 0.99))
    assert noise == pytest.approx(100e-9 * math.sqrt(999.5) * 1e6, rel=0.15)


def test_model_rejects_an_unknown_parameter(tmp_path, model_binary):
    print("a parameter file with an unknown name must stop the model")
    path = tmp_path / "bad.txt"
    path.write_text("cin 1e-11\nwidget 3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_chop(model_binary, path, tmp_path)


# Records

HELD = """\
# a record
corner,sample,status,out_offset_a_mv,out_offset_b_mv
fast_hot,1,ok,1.5,-0.5
fast_hot,2,ok,-0.5,1.5
fast_hot,3,failed,,
"""


def test_held_pair_offset_both_orders(tmp_path):
    print("pair offset and the rest from each held phase, in both orders")
    (tmp_path / "held.csv").write_text(HELD)
    pair, rest = model_records.held_pair_offset(tmp_path / "held.csv", "fast_hot", 1)
    assert (pair, rest) == (pytest.approx(-1.0e-3), pytest.approx(-0.5e-3))
    pair, rest = model_records.held_pair_offset(tmp_path / "held.csv", "fast_hot", 2)
    assert (pair, rest) == (pytest.approx(1.0e-3), pytest.approx(-0.5e-3))
    for sample in (3, 4):
        with pytest.raises(model_bench.BenchError):
            model_records.held_pair_offset(tmp_path / "held.csv", "fast_hot", sample)


def test_read_parameters_garbled(tmp_path):
    print("a parameter line that is not 'name value' must fail")
    (tmp_path / "params.txt").write_text("cin 1e-11\ncfb\n")
    with pytest.raises(model_bench.BenchError):
        model_records.read_parameters(tmp_path / "params.txt")


def test_fault_record(tmp_path):
    print("figures of the product and the fault, one corner")
    (tmp_path / "product.log").write_text("model tt: ugf=1.5..2.5, model_bw_khz=4.8, gain_error_db=0.07\n"
                                          "row model_gain, met\n")
    (tmp_path / "fault.log").write_text("model tt: model_bw_khz=2.5, gain_error_db=0.08\n")
    (tmp_path / "other.log").write_text("model fast_hot: model_bw_khz=2.5\n")
    output = tmp_path / "record.csv"
    arguments = ["--patch", "x.patch", "--output", str(output), "--command", "make model_fault"]
    result = subprocess.run([sys.executable, str(ROOT / "scripts/fault_record.py"), "--product",
                             str(tmp_path / "product.log"), "--fault", str(tmp_path / "fault.log"), *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "model.model_bw_khz,4.8,2.5" in output.read_text()
    assert "ugf" not in output.read_text()
    result = subprocess.run([sys.executable, str(ROOT / "scripts/fault_record.py"), "--product",
                             str(tmp_path / "product.log"), "--fault", str(tmp_path / "other.log"), *arguments],
                            capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(fault_record.RecordError):
        fault_record.bench_figures(tmp_path / "missing.log")


def test_model_runs_the_same_in_icarus(tmp_path, model_binary):
    print("the model in Icarus gives the Verilator build's gain")
    params = model_params(tmp_path)
    verilator_db = model_bench.model_chop(model_binary, params, tmp_path)["gain_db"]
    image = tmp_path / "model_tb.vvp"
    sources = [str(ROOT / name) for name in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    out = tmp_path / "icarus.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+out={out}", "+mode=chop",
                             "+stop_ms=4.06", "+record_from_ms=1.99"], capture_output=True, text=True)
    assert "model_tb: done" in result.stdout, result.stdout + result.stderr
    icarus_db = model_bench.chopped_figures(model_bench.read_table(out, ("time", "vin", "vout")), 2.0e-3)["gain_db"]
    assert icarus_db == pytest.approx(verilator_db, abs=0.002)
