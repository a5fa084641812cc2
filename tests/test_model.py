"""Short tests of the real-number model: known answers and garbled parameter files."""
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
K_Q = 8.617333262e-5
VT_27 = K_Q * 300.15


def params(iu=5e-7, n=1.0, lines=()):
    text = ["# test parameters", "tref_c 27", "temp_c 27"]
    text += [f"iu.{k} {iu}" for k in range(16)] + [f"iul.{k} {iu}" for k in range(16)]
    text += [f"is.{q} 7e-18" for q in range(1, 5)] + [f"n.{q} {n}" for q in range(1, 5)]
    text += ["r1 422e3", "r2 1.12e6", "c1 20e-12", "c2 10e-12", "c_hold 4e-12", "c_load 2e-12",
             "r_byp 30e3"]
    return "\n".join(list(text) + list(lines)) + "\n"


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    sources = [ROOT / "benches/model_tb.sv", ROOT / "model/abotemp_model.sv", ROOT / "rtl/abotemp_seq.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(s) for s in sources],
                   check=True, capture_output=True)
    return out


def run(model_tb, tmp_path, text):
    file = tmp_path / "params.txt"
    file.write_text(text)
    return subprocess.run(["vvp", "-n", str(model_tb), f"+model_params={file}"],
                          capture_output=True, text=True)


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"no {name} in {result.stdout}")


def test_ideal_pair_gives_vt_ln15(model_tb, tmp_path):
    result = run(model_tb, tmp_path, params())
    assert result.returncode == 0, result.stdout
    expected_mv = VT_27 * math.log(15) * 1e3
    assert figure(result, "model_static_mv") == pytest.approx(expected_mv, abs=1e-4)
    assert figure(result, "model_settled_mv") == pytest.approx(expected_mv, abs=2e-3)


def test_ideality_scales_the_difference(model_tb, tmp_path):
    result = run(model_tb, tmp_path, params(n=2.0))
    expected_mv = 2.0 * VT_27 * math.log(15) * 1e3
    assert figure(result, "model_static_mv") == pytest.approx(expected_mv, abs=1e-4)


def test_unit_errors_average_out_to_first_order(model_tb, tmp_path):
    # one unit 1% high: the rotation leaves a second-order error only (well under 0.01 C)
    text = params(lines=["iu.3 5.05e-7", "iul.3 5.05e-7"])
    result = run(model_tb, tmp_path, text)
    expected_mv = VT_27 * math.log(15) * 1e3
    assert abs(figure(result, "model_static_mv") - expected_mv) < 0.01 * 233.35e-3


@pytest.mark.parametrize("bad", ["unknown_key 1", "r1 abc", "r1"])
def test_garbled_file_fails(model_tb, tmp_path, bad):
    result = run(model_tb, tmp_path, params(lines=[bad]))
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "model_static_mv" not in result.stdout


def test_missing_parameter_fails(model_tb, tmp_path):
    text = "\n".join(l for l in params().splitlines() if not l.startswith("n.2 "))
    result = run(model_tb, tmp_path, text)
    assert "model_static_mv" not in result.stdout


def test_missing_file_fails(model_tb, tmp_path):
    result = subprocess.run(["vvp", "-n", str(model_tb), f"+model_params={tmp_path}/none.txt"],
                            capture_output=True, text=True)
    assert "model_static_mv" not in result.stdout
