#!/usr/bin/env python3
"""Nonlinearity of the averaged VP-VN of abotemp ("abotemp specification", part 2, row
nonlinearity).

Reads a DC temperature sweep written by a bench, one line per temperature and
sub-state:

    temp_c  substate  v_high  v_low

averages v_high - v_low over the 32 static sub-states at each temperature, fits a
least-squares line through the averages, and reports the largest absolute residual
divided by the fitted slope, in degrees:

    nl_c = max |avg(T) - (a + b T)| / b

It prints `nl_c`, `slope_uv_per_c`, `n_eff` (the slope over S0 = (k/q) ln 15),
`intercept_mv` (the fitted line at 0 C) and `vdiff_min_mv` (the least v_high - v_low
of any sub-state at any temperature: VP must always carry the branch biased by
fifteen units). Given the typical transfer line (--typical INTERCEPT_V SLOPE_V_PER_C),
it also reads each averaged point through that line, as an untrimmed user would,
and prints the reading error T_read - T: its extremes `read_err_min_c` and
`read_err_max_c` and the largest magnitude `read_err_c`. Given --residuals FILE, it also
writes each temperature's average, the fitted line there and the residual in degrees to
FILE, with the reading error as a fifth column when the typical line is given, for the
datasheet's plots. Any fault in the data (a missing file, an unparsed line, a NaN, a
missing or repeated sub-state, too few temperatures, a sweep that does not span the
range asked for) is an error: a message on stderr, exit status 1, and no figure.
"""
import argparse
import math
import os
import sys

SUBSTATES = 32
S0 = 233.35e-6  # V/K, (k/q) ln 15 as the specification rounds it


class SweepError(Exception):
    """The sweep cannot give a figure."""


def read_sweep(path):
    """Returns {temp: {substate: (v_high, v_low)}} from a sweep file."""
    if not os.path.isfile(path):
        raise SweepError(f"sweep file not found: {path}")
    table = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 4:
                raise SweepError(f"{path}:{lineno}: expected 4 fields, got {len(fields)}: {line.strip()!r}")
            try:
                temp, sub, vh, vl = (float(f) for f in fields)
            except ValueError:
                raise SweepError(f"{path}:{lineno}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(v) for v in (temp, sub, vh, vl)):
                raise SweepError(f"{path}:{lineno}: not a finite number: {line.strip()!r}")
            if sub != int(sub) or not 0 <= sub < SUBSTATES:
                raise SweepError(f"{path}:{lineno}: sub-state {fields[1]} is not 0..{SUBSTATES - 1}")
            row = table.setdefault(temp, {})
            if int(sub) in row:
                raise SweepError(f"{path}:{lineno}: sub-state {int(sub)} repeated at {temp:g} C")
            row[int(sub)] = (vh, vl)
    return table


def averaged(table):
    """Returns [(temp, mean of v_high - v_low over the 32 sub-states)], sorted by temp."""
    points = []
    for temp in sorted(table):
        row = table[temp]
        missing = [s for s in range(SUBSTATES) if s not in row]
        if missing:
            raise SweepError(f"sub-state(s) {missing} missing at {temp:g} C")
        points.append((temp, sum(vh - vl for vh, vl in row.values()) / SUBSTATES))
    return points


def fit_line(points):
    """Least-squares line through (x, y): returns (intercept, slope)."""
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    sxx = sum((x - mx) ** 2 for x, _ in points)
    sxy = sum((x - mx) * (y - my) for x, y in points)
    if sxx == 0:
        raise SweepError("all points at one temperature")
    slope = sxy / sxx
    return my - slope * mx, slope


def nonlinearity(points, min_points=3):
    """Returns (nl_c, slope in V/C) of averaged points [(temp, v)]."""
    if len(points) < min_points:
        raise SweepError(f"{len(points)} temperature(s); at least {min_points} are needed")
    intercept, slope = fit_line(points)
    if slope <= 0:
        raise SweepError(f"fitted slope {slope:g} V/C is not positive: VP-VN is not PTAT")
    worst = max(abs(y - (intercept + slope * x)) for x, y in points)
    return worst / slope, slope


def reading_errors(points, intercept, slope):
    """Returns the reading errors [T_read - T] of averaged points [(temp, v)] read through
    the line v = intercept + slope * T."""
    if not slope > 0:
        raise SweepError(f"typical slope {slope:g} V/C is not positive")
    return [(v - intercept) / slope - t for t, v in points]


def write_residuals(path, points, intercept, slope, errors=None):
    """Writes each averaged point, the fitted line at its temperature and the residual over
    the fitted slope (C, signed: above the line is positive), and the reading error if given."""
    with open(path, "w") as fh:
        fh.write(f"# nonlin.py residuals: intercept_mv {intercept * 1e3:.6f} slope_uv_per_c {slope * 1e6:.6f}\n")
        fh.write("# temp_c vdiff_mv fit_mv residual_c" + (" read_err_c\n" if errors else "\n"))
        for i, (t, v) in enumerate(points):
            fit = intercept + slope * t
            line = f"{t:g} {v * 1e3:.9f} {fit * 1e3:.9f} {(v - fit) / slope:.6f}"
            fh.write(line + (f" {errors[i]:.6f}\n" if errors else "\n"))


def check_span(points, t_lo, t_hi, max_step):
    temps = [t for t, _ in points]
    if temps[0] > t_lo + 1e-9 or temps[-1] < t_hi - 1e-9:
        raise SweepError(f"sweep spans {temps[0]:g}..{temps[-1]:g} C, not {t_lo:g}..{t_hi:g} C")
    steps = [b - a for a, b in zip(temps, temps[1:])]
    if steps and max(steps) > max_step + 1e-9:
        raise SweepError(f"temperature step {max(steps):g} C is coarser than {max_step:g} C")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("sweep", help="sweep file; a bare name is looked up in $SIGNOFF_DIR")
    ap.add_argument("--span", nargs=2, type=float, metavar=("T_LO", "T_HI"), default=(-40.0, 125.0),
                    help="temperature range the sweep must cover (default -40 125)")
    ap.add_argument("--typical", nargs=2, type=float, metavar=("INTERCEPT_V", "SLOPE_V_PER_C"),
                    help="typical transfer line (V at 0 C, V/C) to read the points through")
    ap.add_argument("--max-step", type=float, default=5.0, help="coarsest step allowed, C (default 5)")
    ap.add_argument("--residuals", metavar="FILE",
                    help="write temp_c, vdiff_mv, fit_mv, residual_c (and read_err_c with --typical) "
                         "of each averaged point to FILE")
    args = ap.parse_args(argv)
    path = args.sweep
    if not os.path.dirname(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        table = read_sweep(path)
        points = averaged(table)
        check_span(points, args.span[0], args.span[1], args.max_step)
        nl_c, slope = nonlinearity(points)
        intercept, _ = fit_line(points)
        errors = reading_errors(points, *args.typical) if args.typical else None
    except SweepError as err:
        print(f"nonlin: error: {err}", file=sys.stderr)
        return 1
    if args.residuals:
        try:
            write_residuals(args.residuals, points, intercept, slope, errors)
        except OSError as err:
            print(f"nonlin: error: cannot write residuals: {err}", file=sys.stderr)
            return 1
    vdiff_min = min(vh - vl for row in table.values() for vh, vl in row.values())
    print(f"nl_c = {nl_c:.6f}")
    print(f"slope_uv_per_c = {slope * 1e6:.4f}")
    print(f"n_eff = {slope / S0:.5f}")
    print(f"intercept_mv = {intercept * 1e3:.4f}")
    print(f"vdiff_min_mv = {vdiff_min * 1e3:.4f}")
    if errors is not None:
        print(f"read_err_min_c = {min(errors):.5f}")
        print(f"read_err_max_c = {max(errors):.5f}")
        print(f"read_err_c = {max(abs(e) for e in errors):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
