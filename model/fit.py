"""Fit of the ring frequency curve, and the generator of model/fit.json.

At each corner the inl bench simulates the nine-point grid VIN = 0.15..0.55 V in 0.05 V
steps on the extracted ring, and the model's curve is fitted to it by least squares, four
parameters:
    f(VIN) = c0 + c1 x + c2 x^2 + c3 x^3,   x = VIN - 0.35 V
(a line, plus the bow that the ring's INL shows, plus its skew). The model bench checks
the committed fit against fresh transistor runs at five held-out inputs [R4].

As a command, this file writes model/fit.json from sign-off runs' folders:
    python3 model/fit.py RUN [RUN ...] [--out model/fit.json]    (make model-fit RUN=...)
where each RUN is the out folder of `signoff run` or `signoff sim` (build/signoff/bazring).
At each of the three corners it reads the grid from RUN/spec/inl/CORNER/post.log (the
inl bench's f_NNNmv_mhz figures) and the held-out frequencies from
RUN/spec/model/CORNER/held.csv (the model bench's), each found in exactly one of the runs;
it fits the grid and records the fit's error at both.
"""
import argparse
import csv
import json
import os
import re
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


FIGURE = re.compile(r"^f_(\d+)mv_mhz = (\S+)$")


def read_inl_grid(path):
    """(vin, f) of the nine grid points from the inl bench's post.log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[round(int(match[1]) / 1000, 3)] = float(match[2]) * 1e6
    if sorted(found) != GRID:
        raise ValueError(f"grid inputs {sorted(found)}, expected {GRID}")
    return [(v, found[v]) for v in GRID]


def read_held(path):
    """(vin, f) of the held-out inputs from the model bench's held.csv."""
    with open(path) as handle:
        rows = [(float(r["vin_v"]), float(r["f_hz"])) for r in csv.DictReader(handle)]
    if not np.allclose(sorted(v for v, _ in rows), HELD_OUT):
        raise ValueError(f"held-out inputs {sorted(v for v, _ in rows)}, expected {HELD_OUT}")
    return sorted(rows)


def corner_entry(grid, held):
    vin, f = zip(*grid)
    coef = fit(vin, f)
    hv, hf = zip(*held)
    return {"coef": coef,
            "grid_err_pct": max(abs(e) for e in errors_pct(coef, vin, f)),
            "held_out_err_pct": max(abs(e) for e in errors_pct(coef, hv, hf))}


def only_one(runs, corner, *parts):
    paths = [os.path.join(run, "spec", *parts[:-1], corner, parts[-1]) for run in runs]
    found = [path for path in paths if os.path.exists(path)]
    if len(found) != 1:
        raise ValueError(f"{os.path.join(*parts[:-1])} at {corner} is in {len(found)} of the runs "
                         f"({', '.join(runs)}); exactly one must hold it")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="+",
                        help="out folder of a sign-off run (holds spec/inl/CORNER/post.log and "
                             "spec/model/CORNER/held.csv)")
    parser.add_argument("--out", default="model/fit.json")
    args = parser.parse_args()
    runs = " ".join(args.run)
    result = {"generated_by": f"make model-fit RUN='{runs}' (python3 model/fit.py {runs}); "
                              "do not edit by hand",
              "form": FORM, "x0_v": model.X0, "corners": {}}
    for corner in CORNERS:
        try:
            grid_path = only_one(args.run, corner, "inl", "post.log")
            held_path = only_one(args.run, corner, "model", "held.csv")
            entry = corner_entry(read_inl_grid(grid_path), read_held(held_path))
        except (ValueError, KeyError, OSError) as error:
            print(f"error: {error}")
            return 1
        entry["source"] = f"{grid_path} (grid), {held_path} (held-out)"
        result["corners"][corner] = entry
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
