"""pytest cases of the nonlinearity module (tools/nonlin.py)."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import nonlin  # noqa: E402

S0 = 233.35e-6  # V/K, (k/q) ln 15


def write_sweep(path, vdiff, temps=None, substates=range(32), extra=""):
    """A sweep whose every sub-state has v_high - v_low = vdiff(T), with a per-sub-state
    offset that averages to zero over the 32 (as rotation and swap make it)."""
    temps = list(range(-40, 130, 5)) if temps is None else temps
    with open(path, "w") as fh:
        for t in temps:
            for s in substates:
                offset = 1e-3 * (s - 15.5) / 15.5        # sums to zero over 0..31
                v_low = 0.6 - 2e-3 * t + offset
                fh.write(f"{t} {s} {v_low + vdiff(t) + offset:.12e} {v_low:.12e}\n")
        fh.write(extra)
    return path


def run_cli(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "nonlin.py"), str(path)],
                          capture_output=True, text=True)


def figures(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def test_straight_line_gives_zero(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15))
    r = run_cli(p)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert abs(f["nl_c"]) < 1e-6
    assert f["slope_uv_per_c"] == pytest.approx(233.35, abs=1e-3)


def test_bent_line_gives_its_known_deviation(tmp_path):
    # A parabola c (T - Tm)^2 over -40..125 C fitted by a line: the largest residual
    # of a sampled parabola is known in closed form through the fitted line; compute
    # it independently here with the normal equations for the same points.
    temps = list(range(-40, 130, 5))
    c = 2e-9  # V/C^2
    tm = 42.5

    def v(t):
        return S0 * (t + 273.15) + c * (t - tm) ** 2

    p = write_sweep(tmp_path / "s.txt", v, temps)
    n = len(temps)
    xs = temps
    ys = [v(t) for t in xs]
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    a = my - b * mx
    expected = max(abs(y - a - b * x) for x, y in zip(xs, ys)) / b
    # for a parabola sampled symmetrically about its vertex the line is flat in the
    # bend, and the deviation is c*(range/2)^2 less the mean square: about 1.94 C here
    assert expected == pytest.approx(c * (82.5 ** 2 - sum((x - tm) ** 2 for x in xs) / n) / S0, rel=1e-9)
    r = run_cli(p)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["nl_c"] == pytest.approx(expected, rel=1e-4)


def test_missing_file_is_an_error(tmp_path):
    r = run_cli(tmp_path / "nothing.txt")
    assert r.returncode != 0
    assert "not found" in r.stderr
    assert "nl_c" not in r.stdout


def test_nan_is_an_error(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15))
    text = open(p).read().splitlines()
    fields = text[7].split()
    fields[2] = "nan"
    text[7] = " ".join(fields)
    open(p, "w").write("\n".join(text) + "\n")
    r = run_cli(p)
    assert r.returncode != 0
    assert "finite" in r.stderr
    assert "nl_c" not in r.stdout


def test_unparsed_line_is_an_error(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15), extra="25 3 0.7\n")
    r = run_cli(p)
    assert r.returncode != 0
    assert "nl_c" not in r.stdout


def test_too_few_points_is_an_error(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15), temps=[-40, 125])
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "nonlin.py"), str(p),
                        "--max-step", "200"], capture_output=True, text=True)
    assert r.returncode != 0
    assert "at least 3" in r.stderr
    assert "nl_c" not in r.stdout


def test_missing_substate_is_an_error(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15), substates=[s for s in range(32) if s != 17])
    r = run_cli(p)
    assert r.returncode != 0
    assert "[17] missing" in r.stderr
    assert "nl_c" not in r.stdout


def test_short_span_is_an_error(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15), temps=list(range(-40, 100, 5)))
    r = run_cli(p)
    assert r.returncode != 0
    assert "spans" in r.stderr


def test_module_api_matches(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15) + 1e-9 * t * t)
    pts = nonlin.averaged(nonlin.read_sweep(str(p)))
    nl, slope = nonlin.nonlinearity(pts)
    assert math.isfinite(nl) and nl > 0
    assert slope > 0


def run_typical(path, intercept, slope):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "nonlin.py"), str(path),
                           "--typical", repr(intercept), repr(slope)], capture_output=True, text=True)


def test_n_eff_and_intercept(tmp_path):
    # a line 2% steeper than S0: n_eff 1.02; the fitted line at 0 C is 1.02 S0 x 273.15
    p = write_sweep(tmp_path / "s.txt", lambda t: 1.02 * S0 * (t + 273.15))
    f = figures(run_cli(p).stdout)
    assert f["n_eff"] == pytest.approx(1.02, abs=1e-5)
    assert f["intercept_mv"] == pytest.approx(1.02 * S0 * 273.15 * 1e3, abs=1e-4)


def test_reading_on_its_own_line_is_exact(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: 1.02 * S0 * (t + 273.15))
    r = run_typical(p, 1.02 * S0 * 273.15, 1.02 * S0)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert abs(f["read_err_c"]) < 1e-4


def test_reading_error_sign_and_size(tmp_path):
    # the corner reads 0.5 mV high at every temperature against a line of slope 2 S0:
    # T_read - T = +0.5 mV / (2 S0), about +1.07 C; the same offset low reads -1.07 C
    slope = 2 * S0
    for offset, sign in ((0.5e-3, 1), (-0.5e-3, -1)):
        p = write_sweep(tmp_path / f"s{sign}.txt", lambda t: slope * (t + 273.15) + offset)
        f = figures(run_typical(p, slope * 273.15, slope).stdout)
        expected = sign * 0.5e-3 / slope
        assert f["read_err_min_c"] == pytest.approx(expected, abs=1e-4)
        assert f["read_err_max_c"] == pytest.approx(expected, abs=1e-4)
        assert f["read_err_c"] == pytest.approx(abs(expected), abs=1e-4)


def test_reading_error_picks_the_worst_end(tmp_path):
    # a slope error makes the error grow away from 0 C: -40 C reads low by 40 x 1%, 125 C
    # high by 125 x 1%; both orders of the two ends must give the larger magnitude, 1.25 C
    for sign in (1, -1):
        p = write_sweep(tmp_path / f"w{sign}.txt", lambda t: S0 * (1 + sign * 0.01) * t + 0.07)
        f = figures(run_typical(p, 0.07, S0).stdout)
        assert f["read_err_c"] == pytest.approx(1.25, abs=1e-3)
        assert f["read_err_max_c"] == pytest.approx(1.25 if sign > 0 else 0.4, abs=1e-3)
        assert f["read_err_min_c"] == pytest.approx(-0.4 if sign > 0 else -1.25, abs=1e-3)


def test_typical_line_needs_a_positive_slope(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15))
    r = run_typical(p, 0.07, -S0)
    assert r.returncode != 0
    assert "read_err_c" not in r.stdout


def test_residuals_file(tmp_path):
    # a bent line: the residuals are the points less the least-squares line, over its slope,
    # positive above the line (both ends of an upward bend) and negative in the middle
    temps = list(range(-40, 130, 5))
    c = 5e-8  # V/C^2: about +0.94 C at both ends and -0.52 C in the middle

    def v(t):
        return S0 * (t + 273.15) + c * (t - 42.5) ** 2

    p = write_sweep(tmp_path / "s.txt", v, temps)
    n = len(temps)
    mx, my = sum(temps) / n, sum(v(t) for t in temps) / n
    b = sum((t - mx) * (v(t) - my) for t in temps) / sum((t - mx) ** 2 for t in temps)
    a = my - b * mx
    out = tmp_path / "res.txt"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "nonlin.py"), str(p),
                        "--residuals", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout == run_cli(p).stdout
    rows = [[float(f) for f in line.split()] for line in out.read_text().splitlines()
            if not line.startswith("#")]
    assert [row[0] for row in rows] == temps
    for t, vdiff_mv, fit_mv, res_c in rows:
        assert vdiff_mv == pytest.approx(v(t) * 1e3, abs=1e-6)
        assert fit_mv == pytest.approx((a + b * t) * 1e3, abs=1e-6)
        assert res_c == pytest.approx((v(t) - a - b * t) / b, abs=2e-6)
    assert rows[0][3] > 0.8 and rows[-1][3] > 0.8 and rows[n // 2][3] < -0.4
    assert max(abs(row[3]) for row in rows) == pytest.approx(figures(r.stdout)["nl_c"], abs=2e-6)


def test_residuals_not_written_on_error(tmp_path):
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (t + 273.15), temps=list(range(-40, 100, 5)))
    out = tmp_path / "res.txt"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "nonlin.py"), str(p),
                        "--residuals", str(out)], capture_output=True, text=True)
    assert r.returncode != 0
    assert not out.exists()


def test_residuals_file_with_reading_error(tmp_path):
    # read through a line 1% shallower than the points: -40 C reads 0.4 C low, 125 C 1.25 C high
    p = write_sweep(tmp_path / "s.txt", lambda t: S0 * (1.01 * t) + 0.07)
    out = tmp_path / "res.txt"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "nonlin.py"), str(p),
                        "--typical", "0.07", repr(S0), "--residuals", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    rows = {int(float(line.split()[0])): [float(f) for f in line.split()[1:]]
            for line in out.read_text().splitlines() if not line.startswith("#")}
    assert all(len(row) == 4 for row in rows.values())
    assert rows[-40][3] == pytest.approx(-0.4, abs=1e-4)
    assert rows[125][3] == pytest.approx(1.25, abs=1e-4)
    assert rows[0][3] == pytest.approx(0.0, abs=1e-4)
