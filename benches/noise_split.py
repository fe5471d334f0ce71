"""Block bench noise_split (signoff/bazring.toml, no row): a quick screen of the chain's
input-referred noise and of each device's part in it, for design work on the noise stretch
row (doc/failures.md, Noise (issue 7)).

    signoff sim signoff/bazring.toml noise_split --corner tt --samples 0 --out build/signoff/h_ns

What it simulates: the model bench's chain_noise deck (model/bench.py: the whole analog
chain with the extracted ring core and restore, VIN through a noiseless 10 kohm, output the
legs' NMOS gate line ibn) at VIN 0.15, 0.35 and 0.55 V, with .noise over the model's band
(122 Hz, the record's first bin, to 250 kHz) and a per-device summary.

What it prints: noise_<vin>mv_uvrms, the chain's output noise integrated over the band and
referred to VIN through the DC gain (the model bench's chain term, "V-to-I and mirror"),
noise_uvrms, the worst of the three, and notes with the largest devices' parts at each
input. The model bench adds one ring stage's jitter and its legs' slow noise (21 and
59 uVrms at tt, VIN 0.55 V) to the chain's term; this screen leaves them out.

Exits non-zero (with a line "error: ...") on an ngspice error, a missing output or a figure
that is not a finite number. One ngspice process, about half a minute a corner.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "model"))
import bench  # noqa: E402  (the model bench: its chain deck and its log check)

VINS = [0.15, 0.35, 0.55]
F_LO, F_HI = bench.F_LO, bench.F_HI
TOP = 8


def deck(header, netlist):
    runs = []
    for vin in VINS:
        tag = f"{vin * 1000:.0f}"
        runs.append(f"""alter vvin dc = {vin}
op
noise v(xdut.ibn) vvin dec 20 {F_LO:.4f} {F_HI:.0f} 1
write integ_{tag}.raw all
setplot previous
write spec_{tag}.raw onoise_spectrum inoise_spectrum""")
    return f"""* noise_split: the chain's noise at ibn, 122 Hz..250 kHz, per device
{bench.chain_lines(header, netlist, vin_ac=True)}.control
set filetype=ascii
option numdgt=9
{chr(10).join(runs)}
.endc
.end
"""


def values(path):
    """The first point of an ASCII raw file: {vector name: value}."""
    if not os.path.exists(path):
        raise bench.Fail(f"{path} was not written: the simulation did not run to its end")
    lines = open(path).read().splitlines()
    try:
        nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        at = lines.index("Variables:")
        names = [lines[at + 1 + k].split()[1] for k in range(nvar)]
        at = lines.index("Values:")
        nums = " ".join(lines[at + 1:at + 1 + nvar]).split()
        vals = [float(x) for x in nums[1:nvar + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise bench.Fail(f"{path}: not an ASCII raw file as written by ngspice ({error})")
    if len(vals) != nvar or not all(math.isfinite(v) for v in vals):
        raise bench.Fail(f"{path}: {len(vals)} finite values for {nvar} vectors")
    return dict(zip(names, vals))


def gain_of(path):
    first = values(path)
    return first["onoise_spectrum"] / first["inoise_spectrum"]


def body():
    rundir = bench.env("SIGNOFF_DIR")
    with open(os.path.join(rundir, "noise_split.sp"), "w") as handle:
        handle.write(deck(bench.env("SIGNOFF_HEADER"), bench.env("SIGNOFF_NETLIST")))
    bench.run_ngspice(rundir, "noise_split.sp")
    worst = 0.0
    for vin in VINS:
        tag = f"{vin * 1000:.0f}"
        gain = gain_of(os.path.join(rundir, f"spec_{tag}.raw"))
        integ = values(os.path.join(rundir, f"integ_{tag}.raw"))
        if "v(onoise_total)" not in integ:
            raise bench.Fail(f"integ_{tag}.raw: no onoise_total")
        total = integ["v(onoise_total)"] / gain
        bench.say(f"noise_{tag}mv_uvrms", total * 1e6)
        # each device's part: the sum in squares of its sources (_flicker, _idid, _thermal
        # ...); the vector that ngspice writes beside them under the bare device name is
        # not their sum (with PSP's correlated gate noise the parts add up to
        # onoise_total, the bare vectors do not), so it is left out
        groups = {}
        for key, value in integ.items():
            m = re.match(r"v\(onoise_total_(.+)", key)
            if m:
                inst, last = m.group(1).rstrip(")").rsplit(".", 1)
                groups.setdefault(inst, []).append((last, value / gain))
        parts = {}
        for inst, entries in groups.items():
            bare = min(last for last, _ in entries)
            if any(last.startswith(bare + "_") for last, _ in entries):
                entries = [(last, v) for last, v in entries if last != bare]
            parts[inst] = math.sqrt(sum(v * v for _, v in entries))
        check = math.sqrt(sum(v * v for v in parts.values()))
        if abs(check - total) > 0.01 * total:
            raise bench.Fail(f"VIN {vin} V: the devices' parts add to {check * 1e6:.1f} uVrms, "
                             f"not the total {total * 1e6:.1f}: the vectors were misread")
        top = sorted(((v, k) for k, v in parts.items()), reverse=True)[:TOP]
        print(f"note: VIN {vin} V, DC gain {gain:.4g} V/V, largest parts (uVrms at VIN): "
              + ", ".join(f"{k} {v * 1e6:.1f}" for v, k in top))
        blocks = {}
        for inst, v in parts.items():
            block = inst.split(".")[2] if inst.count(".") >= 2 else inst
            blocks[block] = blocks.get(block, 0.0) + v * v
        print(f"note: VIN {vin} V, by block (uVrms at VIN): " + ", ".join(
            f"{k} {math.sqrt(v) * 1e6:.1f}" for k, v in sorted(blocks.items(), key=lambda x: -x[1])))
        worst = max(worst, total)
    bench.say("noise_uvrms", worst * 1e6)


def main():
    try:
        body()
    except (bench.Fail, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
