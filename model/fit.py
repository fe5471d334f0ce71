"""Fit of the ring frequency curve, and the generator of model/fit.json.

At each corner the model bench simulates the nine-point grid VIN = 0.15..0.55 V in
0.05 V steps on the extracted ring and fits, by least squares, four parameters:
    f(VIN) = c0 + c1 x + c2 x^2 + c3 x^3,   x = VIN - 0.35 V
(a line, plus the bow that the ring's INL shows, plus its skew). The bench checks the fit
at five held-out inputs [R4].

As a command, this file writes model/fit.json from sign-off runs' model folders:
    python3 model/fit.py RUN [RUN ...] [--out model/fit.json]    (make model-fit RUN=...)
where each RUN is the out folder of `signoff run` or `signoff sim` (build/signoff/bazring),
whose RUN/spec/model/CORNER/grid.csv the model bench wrote; each of the three corners
must be found in exactly one of them.
"""
import argparse
import csv
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bazring_model as model  # noqa: E402

GRID = [round(0.15 + 0.05 * k, 3) for k in range(9)]          # fitted inputs, V
HELD_OUT = [0.175, 0.225, 0.325, 0.425, 0.525]                 # checked inputs, V [R4]
CORNERS = ["tt", "ss_cold", "ff_hot"]
FORM = "f(VIN) = c0 + c1 x + c2 x^2 + c3 x^3 in Hz, x = VIN - 0.35 V"


def fit(vin, f):
    """Least-squares cubic in x = VIN - X0: [c0, c1, c2, c3] (Hz, Hz/V, Hz/V^2, Hz/V^3)."""
    vin, f = np.asarray(vin, dtype=float), np.asarray(f, dtype=float)
    if len(vin) < 4:
        raise ValueError(f"{len(vin)} points can't fix four parameters")
    return np.polynomial.polynomial.polyfit(vin - model.X0, f, 3).tolist()


def errors_pct(coef, vin, f):
    """Model error at each input, in % of the simulated frequency."""
    f = np.asarray(f, dtype=float)
    return ((model.frequency(vin, coef) - f) / f * 100).tolist()


def read_grid(path):
    """(vin, f) of the fitted grid and of the held-out inputs from a grid.csv."""
    rows = {"grid": [], "held_out": []}
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            rows[row["role"]].append((float(row["vin_v"]), float(row["f_hz"])))
    for role, want in (("grid", GRID), ("held_out", HELD_OUT)):
        got = sorted(v for v, _ in rows[role])
        if not np.allclose(got, want):
            raise ValueError(f"{path}: {role} inputs {got}, expected {want}")
    return rows


def corner_entry(rows):
    vin, f = zip(*sorted(rows["grid"]))
    coef = fit(vin, f)
    hv, hf = zip(*sorted(rows["held_out"]))
    return {"coef": coef,
            "grid_err_pct": max(abs(e) for e in errors_pct(coef, vin, f)),
            "held_out_err_pct": max(abs(e) for e in errors_pct(coef, hv, hf))}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="+",
                        help="out folder of a sign-off run (holds spec/model/CORNER/grid.csv)")
    parser.add_argument("--out", default="model/fit.json")
    args = parser.parse_args()
    runs = " ".join(args.run)
    result = {"generated_by": f"make model-fit RUN='{runs}' (python3 model/fit.py {runs}); "
                              "do not edit by hand",
              "form": FORM, "x0_v": model.X0, "corners": {}}
    for corner in CORNERS:
        paths = [os.path.join(run, "spec", "model", corner, "grid.csv") for run in args.run]
        found = [path for path in paths if os.path.exists(path)]
        if len(found) != 1:
            print(f"error: the model bench's grid at {corner} is in {len(found)} of the runs "
                  f"({', '.join(args.run)}); exactly one must hold it")
            return 1
        try:
            result["corners"][corner] = corner_entry(read_grid(found[0]))
        except (ValueError, KeyError) as error:
            print(f"error: {found[0]}: {error}")
            return 1
        result["corners"][corner]["source"] = found[0]
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
