"""Fit of the ring frequency curve, and the generator of the published model/fit.json.

At each corner the model bench (model/bench.py) simulates the whole analog chain on the
extracted ring at five fit inputs, FIT_INPUTS (0.15, 0.25, 0.35, 0.45, 0.55 V, the ends
of full scale among them), and fits the model's curve to them by least squares, four
parameters:
    f(VIN) = c0 + c1 x + c2 x^2 + c3 x^3,   x = VIN - 0.35 V
(a line, plus the bow that the ring's INL shows, plus its skew). It checks that fit
against its own runs at five held-out inputs, HELD_OUT [R4], and takes SNDR and noise from
it [F11].

As a command, this file writes the published model model/fit.json from model bench runs:
    python3 model/fit.py RUN [RUN ...] [--out model/fit.json]    (make model-fit RUN=...)
where each RUN is the out folder of `signoff run` or `signoff sim` (build/signoff/bazring).
At each of the three corners it reads the bench's points.csv (RUN/spec/model/CORNER, its
fit inputs and held-out inputs with their frequencies), found in exactly one of the runs,
fits the fit inputs as the bench does and records the fit's residual at them and its
error at the held-out inputs.
"""
import argparse
import csv
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bazring_model as model  # noqa: E402

FIT_INPUTS = [0.15, 0.25, 0.35, 0.45, 0.55]                    # fitted inputs, V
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


def worst_pct(errors):
    return max(abs(e) for e in errors)


def deviation_pct(coef, other, lo=model.VIN_LO, hi=model.VIN_HI, points=401):
    """Worst difference of curve other from curve coef over lo..hi, in % of coef's frequency."""
    vin = np.linspace(lo, hi, points)
    f = model.frequency(vin, coef)
    return float(np.max(np.abs(model.frequency(vin, other) - f) / f) * 100)


def read_points(path):
    """(fit points, held-out points) from the model bench's points.csv: rows of vin_v, f_hz
    and role (fit or held_out), each list of (vin, f) sorted by input; lines starting with
    '#' are comments."""
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    found = {"fit": [], "held_out": []}
    for row in rows:
        if row["role"] not in found:
            raise ValueError(f"{path}: role {row['role']!r} is neither fit nor held_out")
        found[row["role"]].append((float(row["vin_v"]), float(row["f_hz"])))
    for role, inputs in (("fit", FIT_INPUTS), ("held_out", HELD_OUT)):
        have = sorted(v for v, _ in found[role])
        if len(have) != len(inputs) or not np.allclose(have, inputs):
            raise ValueError(f"{path}: {role} inputs {have}, expected {inputs}")
    return sorted(found["fit"]), sorted(found["held_out"])


def corner_entry(fit_points, held):
    vin, f = zip(*fit_points)
    coef = fit(vin, f)
    hv, hf = zip(*held)
    return {"coef": coef,
            "fit_resid_pct": worst_pct(errors_pct(coef, vin, f)),
            "held_out_err_pct": worst_pct(errors_pct(coef, hv, hf))}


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
                        help="out folder of a sign-off run (holds spec/model/CORNER/points.csv)")
    parser.add_argument("--out", default="model/fit.json")
    parser.add_argument("--command", default="",
                        help="the command that made the run folders, for generated_by")
    args = parser.parse_args()
    runs = " ".join(args.run)
    made = f", from the runs of `{args.command}`" if args.command else ""
    result = {"generated_by": f"make model-fit RUN='{runs}' (python3 model/fit.py {runs}){made}; "
                              "do not edit by hand",
              "form": FORM, "x0_v": model.X0, "corners": {}}
    for corner in CORNERS:
        try:
            path = only_one(args.run, corner, "model", "points.csv")
            entry = corner_entry(*read_points(path))
        except (ValueError, KeyError, OSError) as error:
            print(f"error: {error}")
            return 1
        entry["source"] = path
        result["corners"][corner] = entry
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=2)
        handle.write("\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
