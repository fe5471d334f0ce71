"""The datasheet's curves, from one sign-off run's folder (make plots RUN=build/signoff/bazring).

Writes small PNGs (matplotlib, Agg) into doc/ and the figure list doc/figures.md, each
naming the run it came from (its folder and the command that made it):
  f_vin.png     ring frequency against VIN at tt, ss_cold and ff_hot: the inl bench's nine
                points (RUN/spec/inl/CORNER/post.log, f_NNNmv_mhz)
  inl.png       the same points' residuals against their least-squares line, % of span
  wake.png      ring frequency after SLEEP falls, each period against the kicked ring's,
                at one corner (RUN/spec/wake/CORNER: wake_VIN and ref_VIN, time and the
                ring core's phase p6, which the wake bench counts)
  spectrum.png  the model's output spectrum (RUN/spec/model/CORNER/spectrum.csv: bin,
                freq_hz, dbfs); --skip-spectrum leaves it out, and the list shows it missing
The arithmetic (edges, settled frequency, least-squares residuals) is the post scripts'
own, imported from benches/post/waves.py. Anything missing or unreadable is an error
(exit 1), never a blank plot; waveforms are read, never copied.

Usage: python3 doc/plots.py RUN [--command TEXT] [--out DIR] [--wake-corner C]
                                [--spectrum-corner C] [--skip-spectrum]
--command is the command that made RUN; for RUN = build/signoff/NAME (signoff's default
folder) it defaults to "signoff run signoff/NAME.toml".
"""
import argparse
import csv
import hashlib
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red"}
VIN = [0.15 + 0.05 * k for k in range(9)]
WINDOW_S = 2e-6          # one conversion window
INL_LIMIT = 0.5          # %, the specification's row inl
WAKE_LIMIT_NS = 500      # the specification's row wake
WAKE_NODE = "v(xdut.p6)"  # the phase wake.py counts
WAKE_XMAX_NS = 600       # the plot's time axis (each watch runs until SLEEP rises again)
WAKE_VIN = ["0.15", "0.35", "0.55"]
DPI = 100
SIZE = (5.6, 3.4)


class PlotError(Exception):
    """A figure that can't be made from the run; the script exits 1 with it."""


def need(path, what):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: {what}")
    return path


def post_figures(path):
    figures = {}
    for line in open(need(path, "that bench did not run, or did not end, in this run")):
        name, eq, value = line.partition(" = ")
        if eq:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: unreadable line {line.strip()!r}") from None
    return figures


def corner_vdd(folder):
    """The run's VDDA from its deck (.param vdd=...), for the edge threshold."""
    for line in open(need(os.path.join(folder, "run.sp"), "the run's deck")):
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise PlotError(f"{folder}/run.sp: no .param vdd")


def columns(path):
    with open(need(path, "the bench's saved waveform")) as handle:
        head = [h.lower() for h in handle.readline().split()]
        rows = [line.split() for line in handle if line.strip()]
    if not rows or any(len(r) != len(head) for r in rows):
        raise PlotError(f"{path}: empty or ragged columns")
    return {h: [float(r[k]) for r in rows] for k, h in enumerate(head)}


def footer(fig, run):
    fig.text(0.01, 0.01, f"run {run.folder}: {run.command}", fontsize=6, color="0.35")


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


class Run:
    def __init__(self, folder, command):
        self.folder = folder.rstrip("/")
        if not os.path.isdir(self.folder):
            raise PlotError(f"{self.folder} is not a folder")
        report = os.path.join(self.folder, "report.json")
        self.verdict, self.digest = "unknown", "none"
        if os.path.exists(report):
            data = json.load(open(report))
            self.verdict = data.get("verdict", "unknown")
            inputs = json.dumps(data.get("inputs", {}), sort_keys=True).encode()
            self.digest = hashlib.sha256(inputs).hexdigest()[:12]
            name = data.get("name")
            if command is None and name and os.path.abspath(self.folder) == os.path.join(ROOT, "build", "signoff", name):
                command = f"signoff run signoff/{name}.toml"
        if command is None:
            raise PlotError(f"name the command that made {self.folder} with --command")
        self.command = command

    def spec(self, *parts):
        return os.path.join(self.folder, "spec", *parts)


def inl_points(run):
    points = {}
    for corner in CORNERS:
        figures = post_figures(run.spec("inl", corner, "post.log"))
        try:
            points[corner] = [figures[f"f_{x * 1000:.0f}mv_mhz"] for x in VIN]
        except KeyError as key:
            raise PlotError(f"{run.spec('inl', corner, 'post.log')}: no {key.args[0]}") from None
    return points


def plot_f_vin(run, points, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, f in points.items():
        ax.plot(VIN, f, "o-", ms=3, color=COLOURS[corner], label=corner)
    ax.set_xlabel("VIN (V)")
    ax.set_ylabel("ring frequency (MHz)")
    right = ax.secondary_yaxis("right", functions=(lambda m: m * 1e6 * WINDOW_S, lambda c: c / 1e6 / WINDOW_S))
    right.set_ylabel("code (counts per 2 us)")
    ax.set_title("Ring frequency against VIN, extracted ring (inl bench)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, run)
    return save(fig, out, "f_vin.png")


def plot_inl(run, points, out):
    fig, ax = plt.subplots(figsize=SIZE)
    worst = {}
    for corner, f in points.items():
        r = waves.line_residuals(VIN, f)
        worst[corner] = max(abs(x) for x in r)
        ax.plot(VIN, r, "o-", ms=3, color=COLOURS[corner], label=f"{corner} (worst {worst[corner]:.3f} %)")
    for y in (INL_LIMIT, -INL_LIMIT):
        ax.axhline(y, color="0.3", ls="--", lw=0.8)
    ax.text(VIN[0], INL_LIMIT * 0.9, "limit", fontsize=7, va="top")
    ax.set_xlabel("VIN (V)")
    ax.set_ylabel("residual (% of span)")
    ax.set_ylim(-0.6, 0.6)
    ax.set_title("Frequency INL against the best-fit line (inl bench)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, run)
    return save(fig, out, "inl.png")


def plot_wake(run, corner, out):
    folder = run.spec("wake", corner)
    half = corner_vdd(folder) / 2
    fig, ax = plt.subplots(figsize=SIZE)
    colours = {"0.15": "tab:green", "0.35": "tab:blue", "0.55": "tab:purple"}
    for vin in WAKE_VIN:
        ref = columns(os.path.join(folder, f"ref_{vin}"))
        try:
            f_final = waves.settled_frequency(waves.crossings(ref["time"], ref[WAKE_NODE], half), f"ref_{vin}")
        except waves.BenchError as error:
            raise PlotError(f"{folder}: {error}") from None
        data = columns(os.path.join(folder, f"wake_{vin}"))
        t = data["time"]
        falls = waves.crossings(t, data["v(sleep)"], half, rising=False)
        rises = waves.crossings(t, data["v(sleep)"], half)
        if not falls or not rises:
            raise PlotError(f"{folder}/wake_{vin}: no fall and rise of SLEEP")
        edges = waves.crossings(t, data[WAKE_NODE], half)
        # the first wake, after a long sleep (wake.sp), watched until SLEEP rises again;
        # each period at its start
        mine = [e for e in edges if falls[0] < e <= rises[0]]
        if len(mine) < 3:
            raise PlotError(f"{folder}/wake_{vin}: {len(mine)} ring edges after SLEEP falls")
        x = [(a - falls[0]) * 1e9 for a in mine[:-1]]
        y = [(1 / (b - a) / f_final - 1) * 100 for a, b in zip(mine, mine[1:])]
        ax.plot(x, y, ".-", ms=2, lw=0.8, color=colours[vin], label=f"VIN {vin} V ({f_final / 1e6:.0f} MHz)")
    ax.axhspan(-1, 1, color="0.85", zorder=0, label="within 1 %")
    ax.axvline(WAKE_LIMIT_NS, color="0.3", ls="--", lw=0.8)
    ax.text(WAKE_LIMIT_NS, -4.5, " limit", fontsize=7)
    ax.set_xlim(0, WAKE_XMAX_NS)
    ax.set_ylim(-5, 5)
    ax.set_xlabel("time after SLEEP falls (ns), first wake after a long sleep")
    ax.set_ylabel("period's frequency vs final (%)")
    ax.set_title(f"Wake at {corner} (wake bench): each ring period against the kicked ring", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, run)
    return save(fig, out, "wake.png")


def plot_spectrum(run, corner, out):
    path = run.spec("model", corner, "spectrum.csv")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing: the model bench has not run in {run.folder}; "
                        "run it there, or give --skip-spectrum to leave the spectrum out "
                        "(the figure list then shows it as missing)")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        freq = [float(r["freq_hz"]) for r in rows]
        dbfs = [float(r["dbfs"]) for r in rows]
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: columns bin, freq_hz, dbfs expected") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    sndr = post_figures(run.spec("model", corner, "post.log")).get("sndr_db") \
        if os.path.exists(run.spec("model", corner, "post.log")) else None
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot([f / 1e3 for f in freq], dbfs, lw=0.6, color="tab:blue")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS")
    extra = f", SNDR {sndr:.1f} dB" if sndr is not None else ""
    ax.set_title(f"Model output spectrum at {corner}, -1 dBFS 10.13 kHz{extra}", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, run)
    return save(fig, out, "spectrum.png")


def figure_list(run, made, missing):
    lines = [
        "<!-- Generated by doc/plots.py (make plots RUN=...); do not edit by hand. -->",
        "",
        f"Figures from the run in `{run.folder}`, made by `{run.command}` (verdict {run.verdict}; "
        f"digest of its inputs {run.digest}).",
        "",
        "| figure | what | from |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {what} | {source} |" for name, what, source in made]
    lines += [f"| {name} (missing) | {what} | {why} |" for name, what, why in missing]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's PNGs from one sign-off run's folder.")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/bazring")
    parser.add_argument("--command", help="the command that made the run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="where the PNGs go (doc/)")
    parser.add_argument("--wake-corner", default="ss_cold", choices=CORNERS)
    parser.add_argument("--spectrum-corner", default="tt", choices=CORNERS)
    parser.add_argument("--skip-spectrum", action="store_true",
                        help="leave the model's spectrum out; the figure list shows it as missing")
    args = parser.parse_args(argv)
    try:
        run = Run(args.run, args.command)
        os.makedirs(args.out, exist_ok=True)
        made, missing = [], []
        points = inl_points(run)
        made.append((plot_f_vin(run, points, args.out), "ring frequency against VIN, tt, ss_cold, ff_hot",
                     "inl bench, nine points a corner"))
        made.append((plot_inl(run, points, args.out), "INL residuals in % of span, three corners",
                     "inl bench, nine points a corner"))
        made.append((plot_wake(run, args.wake_corner, args.out), f"ring frequency after SLEEP falls, {args.wake_corner}",
                     f"wake bench at {args.wake_corner}, first wake at VIN 0.15, 0.35, 0.55 V"))
        spectrum = os.path.join(args.out, "spectrum.png")
        if args.skip_spectrum:
            if os.path.exists(spectrum):
                os.remove(spectrum)  # another run's spectrum must not stand beside this run's figures
            missing.append(("spectrum.png", f"the model's output spectrum, {args.spectrum_corner}",
                            "left out with --skip-spectrum"))
        else:
            made.append((plot_spectrum(run, args.spectrum_corner, args.out),
                         f"the model's output spectrum, {args.spectrum_corner}",
                         f"model bench at {args.spectrum_corner} (spectrum.csv)"))
        made = [(os.path.basename(p), what, source) for p, what, source in made]
        text = figure_list(run, made, missing)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "figures.md"), "w") as handle:
        handle.write(text)
    for name, _, _ in made:
        print(f"wrote {os.path.join(args.out, name)} ({os.path.getsize(os.path.join(args.out, name)) // 1024} kB)")
    for name, _, why in missing:
        print(f"missing {name}: {why}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
