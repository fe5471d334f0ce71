"""The model bench (command bench `model`, signoff/bazring.toml): rows model_match, sndr,
sndr_42 and noise, at each corner, on the extracted ring [R4, R5].

Run through signoff, which sets SIGNOFF_HEADER (models, corner, options), SIGNOFF_NETLIST
(the cells, ring_core and restore extracted) and SIGNOFF_DIR (this run's folder):
    signoff sim signoff/bazring.toml model --corner tt --samples 0 -j 4 --out build/signoff/h_model

What it simulates (decks written into SIGNOFF_DIR, at most four ngspice processes at once):
- ring_a.sp .. ring_d.sp: the whole analog chain, kicked ring runs as the inl bench's [R7]
  (.ic on p0 with the chain awake, run length in periods of the slowest expected ring,
  frequency once two 12-period windows agree), at the nine grid inputs 0.15..0.55 V and
  the five held-out inputs 0.175, 0.225, 0.325, 0.425, 0.525 V, split in four decks of
  about equal run length;
- chain_noise.sp: .noise of the whole analog chain at its operating point, output the
  legs' NMOS gate line ibn (the V-to-I and mirror output current noise as the legs see
  it), at VIN 0.15, 0.35, 0.55 V; the 10 kohm source resistance is the driver's, made
  noiseless;
- stage_noise.sp: .noise of one ring stage (ring_stage, cells/ring_core.spice, as
  written: its short-circuit current noise is its devices', which the drawn core's wiring
  capacitance does not change) biased at its switching point (input tied to output
  through 1 Gohm), its bias lines held by replicas fed 2 I from this corner's vtoi cell
  (I = VD / Rvi), output the stage's short-circuit current noise.

What it prints: the figures model_err_pct (worst fit error at the held-out inputs, % of
the simulated frequency), sndr_db (4096 codes of a -1 dBFS tone of 83 cycles, coherent,
no window, in 250 kHz, with the noise estimate in) and noise_uvrms (input-referred, in
122 Hz..250 kHz, worst of the three inputs; an estimate from .noise), and the frequencies.
Files: grid.csv, fit.json, spectrum.csv, codes.txt, noise.csv.

Exits non-zero (with a line "error: ...") on an ngspice error, a missing output, a ring
that did not settle, or a figure that is not a finite number.

Run time: 6.5 to 7.4 min a corner (tt 6.9, ss_cold 6.5, ff_hot 7.4) with the ring runs
in two decks on two processes, each corner run alone; in four decks on four processes
the ring runs take about half that on free cores (the whole run, which starts every
bench side by side on all cores, records its own times in its logs).
"""
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import waves  # noqa: E402  (ring frequency, the inl bench's method)
import bazring_model as model  # noqa: E402
import fit  # noqa: E402

K_B = 1.380649e-23
RVI_NOM = 13.75e3          # the plan's Rvi, only to size run lengths as the inl bench does
FPA_MIN = 8e12             # Hz per A of nominal I, below every corner (inl bench)
NPER = 34                  # run length in periods of that slowest expected ring (inl bench)
NOISE_VIN = [0.15, 0.35, 0.55]
F_LO = 1 / (model.N_CODES * model.TW)   # 122 Hz: the record's first bin
F_HI = 0.5 / model.TW                   # 250 kHz: Nyquist at 500 kS/s
JOBS = 4                                # ngspice processes at once, one thread each
RING_DECKS = 4                          # ring runs split in this many decks


class Fail(Exception):
    pass


def env(name):
    if name not in os.environ:
        raise Fail(f"{name} is not set: run the bench through signoff")
    return os.environ[name]


def chain_lines(header, netlist, vin_ac=False):
    """The whole analog chain as the ring benches drive it (VIN through 10 kohm)."""
    vsrc = "vvin vsrc 0 dc 0.35 ac 1" if vin_ac else "vvin vsrc 0 dc 0.15"
    noisy = " noisy=0" if vin_ac else ""
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/cells/bazring.spice
vdda vdda 0 {{vdd}}
vbias vb 0 {{vdd}}
* bench bias: 10 uA pushed into IBIAS from its own source, outside VDDA
ibias vb ibias dc 10u
vsleep sleep 0 dc 0
* VIN is driven through 10 kohm (specification: the brief)
{vsrc}
rsrc vsrc vin 10k{noisy}
xdut vin ibias sleep ring vdda 0 bazring_analog
* the logic's clock input and wire (estimate), as in the ring benches
cring ring 0 20f
"""


def ring_deck(header, netlist, points, part):
    runs = []
    for vin in points:
        tstop = NPER / (FPA_MIN * vin / 2 / RVI_NOM)
        runs.append(f"alter vvin dc = {vin}\ntran 25p {tstop:.6e} 0 25p\n"
                    f"wrdata ring_{vin:.3f} v(ring)")
    return f"""* model bench, ring runs part {part}: kicked ring at VIN {', '.join(f'{v:g}' for v in points)} V
{chain_lines(header, netlist)}.ic v(xdut.p0)=0
* Integration as the inl bench: trapezoidal, steps of at most 25 ps (within 0.06 % of
* 5 ps steps at the fastest ring)
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
{chr(10).join(runs)}
.endc
.end
"""


def chain_noise_deck(header, netlist):
    runs = []
    for vin in NOISE_VIN:
        runs.append(f"""alter vvin dc = {vin}
op
let ivin = i(vvin)
wrdata chain_op_{vin:.3f} ivin
noise v(xdut.ibn) vvin dec 20 100 10meg
setplot previous
wrdata chain_{vin:.3f} onoise_spectrum inoise_spectrum""")
    return f"""* model bench: noise of the V-to-I and the mirror at the legs' gate line ibn
* (the sink legs set the ring's frequency: a stage falls at 6 I - 3 I and rises at 3 I, so
* with both legs at their ratio the period 1/(3 Ip) + 1/(6 In - 3 Ip) moves with In alone
* to first order; the source legs' line ibp drops out)
{chain_lines(header, netlist, vin_ac=True)}.control
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(runs)}
.endc
.end
"""


def cell_block(path, start, end):
    """Lines of a cell file from the line matching start to the one matching end."""
    lines = open(path).read().splitlines()
    out, inside = [], False
    for line in lines:
        if re.match(start, line):
            inside = True
        if inside:
            out.append(line)
            if re.match(end, line):
                return out
    raise Fail(f"{path}: no block from '{start}' to '{end}'")


def stage_noise_deck(header, netlist):
    core = os.path.join(ROOT, "cells", "ring_core.spice")
    stage = cell_block(core, r"\.subckt ring_stage\b", r"\.ends ring_stage\b")
    replicas = [line for line in cell_block(core, r"\.subckt ring_core\b", r"\.ends ring_core\b")
                if re.match(r"xr[pn]\s", line)]
    if len(replicas) != 2:
        raise Fail(f"{core}: expected the two replica lines xrp and xrn, found {len(replicas)}")
    runs = []
    for vin in NOISE_VIN:
        runs.append(f"""alter vdref dc = {vin / 2}
op
let i0 = -i(vdt)
wrdata stage_i0_{vin:.3f} i0
let i2 = 2 * i0
alter isp dc = $&i2
alter isn dc = $&i2
op
let iedge = -i(vst)
let vm = v(out)
wrdata stage_op_{vin:.3f} iedge vm
noise v(ni) vst dec 10 1k 100g
setplot previous
wrdata stage_{vin:.3f} onoise_spectrum""")
    return f"""* model bench: one ring stage biased at its switching point, short-circuit output noise
.include {header}
.include {netlist}
* the stage and the replicas, as cells/ring_core.spice writes them
{chr(10).join(stage)}
* this corner's V-to-I current: the vtoi cell in an ideal loop, VS held at VD = VIN / 2
vdref vdref 0 dc 0.075
vdt dt 0 dc {{vdd}}
xvt gate_t st dt 0 vtoi
eop gate_t 0 vdref st 1e4
* the stage's bias lines from the ring's replicas, fed 2 I each (set after the first op);
* their noise is the chain's (chain_noise.sp): held quiet here by 1 F
vdda vdda 0 {{vdd}}
vvr vddr 0 {{vdd}}
vvs vss 0 0
vvsr vssr 0 0
{chr(10).join(replicas)}
isp ibp 0 dc 1u
isn vdda ibn dc 1u
cbp ibp vdda 1
cbn ibn 0 1
* the stage on its own source rail (its current is the edge current), hold pair off
vst vdds 0 dc {{vdd}} ac 1
xst in out ibp ibn vdds vssr vss vdda vdda vss ring_stage
* switching point: input tied to output at DC; at AC the input is held and the output
* shorted into vsc, whose current is the output (1 V per A through hsc)
rfb in out 1g noisy=0
cin in 0 1
vsc out xo 0
cso xo 0 1
hsc ni 0 vsc 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(runs)}
.endc
.end
"""


def split_points(points, n=RING_DECKS):
    """n groups of about equal run length (steps grow as 1/VIN at a fixed step size):
    the longest runs first, each to the group with the least so far."""
    groups = [[] for _ in range(n)]
    cost = [0.0] * n
    for vin in sorted(points):
        k = cost.index(min(cost))
        groups[k].append(vin)
        cost[k] += 1 / vin
    return [sorted(g) for g in groups]


# Lines of an ngspice log that void the run (ngspice -b exits 0 after most of them). A
# "singular matrix" warning is not among them: gmin or source stepping follows it, and
# only their failure ("source stepping failed") or an aborted analysis voids the run.
BAD_LOG = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|source stepping failed|"
                     r"no such|not found|cannot|can't", re.IGNORECASE)


def say(name, value):
    """Print a figure; one that is not a finite number fails the bench."""
    if not math.isfinite(value):
        raise Fail(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}")


def run_ngspice(rundir, deck):
    start = time.time()
    log = os.path.join(rundir, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=handle,
                            stderr=subprocess.STDOUT).returncode
    bad = [line.strip() for line in open(log) if BAD_LOG.search(line)]
    if rc != 0 or bad:
        raise Fail(f"{deck}: ngspice exit {rc}; " + "; ".join(bad[:3]) + f" (see {log})")
    return time.time() - start


def read_table(rundir, name):
    path = os.path.join(rundir, name)
    if not os.path.exists(path):
        raise Fail(f"{path} was not written: the simulation did not run to its end")
    data = waves.read(name)
    for key, column in data.items():
        if not all(math.isfinite(x) for x in column):
            raise Fail(f"{path}: column {key} is not finite")
    return data


def chain_noise(rundir, vin, temp_k):
    """Input-referred PSD (V^2/Hz) of the V-to-I and mirror, as a function of frequency.

    The output noise at the legs' gate line is referred to VIN through the DC gain (the
    model's f(VIN) has no dynamics, so noise above the loop's bandwidth is not amplified
    back up by dividing with the falling gain)."""
    data = read_table(rundir, f"chain_{vin:.3f}")
    freq = np.array(data["frequency"])
    onoise = np.array(data["onoise_spectrum"])
    inoise = np.array(data["inoise_spectrum"])
    gain_dc = onoise[0] / inoise[0]
    psd = onoise ** 2 / gain_dc ** 2
    # the divider must show its own thermal noise, 4 k T R referred to VIN: a kit whose
    # resistors made no noise in .noise would read far below it
    ivin = abs(read_table(rundir, f"chain_op_{vin:.3f}")["ivin"][0])
    r_div = vin / ivin - 10e3
    floor = 4 * K_B * temp_k * r_div
    at_10k = np.interp(np.log(1e4), np.log(freq), psd)
    if at_10k < 0.9 * floor:
        raise Fail(f"chain noise at VIN {vin} V, 10 kHz: {math.sqrt(at_10k) * 1e9:.1f} nV/rtHz, "
                   f"under the divider's own {math.sqrt(floor) * 1e9:.1f} nV/rtHz: the "
                   "resistors make no noise in .noise")
    return freq, psd, math.sqrt(floor)


def stage_noise(rundir, vin, coef):
    """One stage's own noise, from its short-circuit current noise S_i (A^2/Hz) at its
    switching point, as two frequency-noise terms referred to VIN.

    Jitter (fast noise): the stage's current charges its node for one stage delay
    td = 1 / (14 f): v_n^2 = int S_i(f) (sin(pi f td) / (pi f))^2 df / C^2, and the node
    slews at I_edge / C, so one edge moves by sigma_t = v_n / slope (C cancels).
    Fourteen independent edges a period: sigma_T^2 = 14 sigma_t^2; the phase (cycles)
    then diffuses as D = f^3 sigma_T^2, white frequency noise of one-sided PSD 2 D
    (Hz^2/Hz), which is 2 D / (df/dVIN)^2 at the input.
    Slow noise (the legs' flicker, above the white floor of S_i): it moves a stage's
    current for many periods alike, so each of the seven independent stages moves f by
    1/7 of its relative current: S_f = f^2 (S_i - floor) / (7 I_edge^2).
    Returns (white input PSD, slow input PSD as a function, sigma_T, I_edge)."""
    op = read_table(rundir, f"stage_op_{vin:.3f}")
    i_edge = op["iedge"][0]
    data = read_table(rundir, f"stage_{vin:.3f}")
    freq = np.array(data["frequency"])
    s_i = np.array(data["onoise_spectrum"]) ** 2
    f_ring = float(model.frequency(vin, coef))
    gain = float(model.slope(vin, coef))            # Hz/V
    td = 1 / (14 * f_ring)
    weight = (np.sin(np.pi * freq * td) / (np.pi * freq)) ** 2
    sigma_t = math.sqrt(np.trapezoid(s_i * weight, freq)) / i_edge
    sigma_period = math.sqrt(14) * sigma_t
    diffusion = f_ring ** 3 * sigma_period ** 2
    white = 2 * diffusion / gain ** 2
    excess = np.maximum(s_i - s_i.min(), s_i.min() * 1e-9)
    slow = model.loglog_psd(freq, f_ring ** 2 * excess / (7 * i_edge ** 2) / gain ** 2)
    return white, slow, sigma_period, i_edge


def body():
    rundir = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    temp_k = float(env("SIGNOFF_TEMP")) + 273.15
    env("SIGNOFF_VDD")

    points = fit.GRID + fit.HELD_OUT
    decks = {f"ring_{part}.sp": ring_deck(header, netlist, group, part)
             for part, group in zip("abcd", split_points(points))}
    decks.update({"chain_noise.sp": chain_noise_deck(header, netlist),
             "stage_noise.sp": stage_noise_deck(header, netlist)})
    for name, text in decks.items():
        with open(os.path.join(rundir, name), "w") as handle:
            handle.write(text)

    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run_ngspice, rundir, name) for name in decks}
        times = {name: future.result() for name, future in futures.items()}
    print("note: ngspice run times (s): " + ", ".join(f"{n} {t:.0f}" for n, t in times.items())
          + f"; all {time.time() - start:.0f} s with {JOBS} processes")
    analyse(rundir, corner, temp_k)


def analyse(rundir, corner, temp_k):
    """Figures and files from the simulations' outputs in rundir."""
    points = fit.GRID + fit.HELD_OUT
    # frequency at every input, the inl bench's way [R7]
    f_of = {vin: waves.ring_frequency(f"ring_{vin:.3f}") for vin in points}
    grid_f = [f_of[v] for v in fit.GRID]
    coef = fit.fit(fit.GRID, grid_f)
    held_err = fit.errors_pct(coef, fit.HELD_OUT, [f_of[v] for v in fit.HELD_OUT])
    grid_err = fit.errors_pct(coef, fit.GRID, grid_f)
    for vin in sorted(points):
        say(f"f_{vin * 1000:.0f}mv_mhz", f_of[vin] / 1e6)
    for vin, err in zip(fit.HELD_OUT, held_err):
        say(f"err_{vin * 1000:.0f}mv_pct", err)
    say("grid_err_pct", max(abs(e) for e in grid_err))
    say("model_err_pct", max(abs(e) for e in held_err))

    # noise estimate at three inputs; the worst is the figure and goes into the SNDR record
    worst = None
    rows = []
    for vin in NOISE_VIN:
        freq, psd_chain, floor = chain_noise(rundir, vin, temp_k)
        white, slow, sigma_period, i_edge = stage_noise(rundir, vin, coef)
        chain_fn = model.loglog_psd(freq, psd_chain)

        def total(f, chain_fn=chain_fn, white=white, slow=slow):
            return chain_fn(f) + white + slow(f)
        rms_chain = model.band_rms(chain_fn, F_LO, F_HI)
        rms_jitter = math.sqrt(white * (F_HI - F_LO))
        rms_slow = model.band_rms(slow, F_LO, F_HI)
        rms = model.band_rms(total, F_LO, F_HI)
        rows.append((vin, rms_chain, rms_jitter, rms_slow, rms, sigma_period, i_edge, floor))
        say(f"noise_{vin * 1000:.0f}mv_uvrms", rms * 1e6)
        print(f"note: VIN {vin} V, input-referred: V-to-I and mirror {rms_chain * 1e6:.1f} uVrms; "
              f"one ring stage: jitter {sigma_period * 1e15:.0f} fs rms a period at "
              f"{i_edge * 1e6:.1f} uA an edge, {rms_jitter * 1e6:.2f} uVrms, its legs' slow "
              f"noise {rms_slow * 1e6:.1f} uVrms; divider's own {floor * 1e9:.0f} nV/rtHz")
        if worst is None or rms > worst[0]:
            worst = (rms, total, vin)
    print(f"note: noise_uvrms is an estimate from .noise (input-referred, {F_LO:.0f} Hz to "
          f"{F_HI / 1e3:.0f} kHz, worst of VIN {', '.join(f'{v:g}' for v in NOISE_VIN)} V), "
          "not a transient noise simulation")
    say("noise_uvrms", worst[0] * 1e6)

    # SNDR: the coherent -1 dBFS tone through the model, with the worst input's noise [R5]
    codes, sndr = model.sndr_record(coef, psd=worst[1])
    _, sndr_quiet = model.sndr_record(coef)
    print(f"note: SNDR of 4096 codes, -1 dBFS tone of {model.TONE_CYCLES} cycles "
          f"({model.TONE_CYCLES / (model.N_CODES * model.TW):.1f} Hz), coherent, no window, "
          f"in {F_HI / 1e3:.0f} kHz; noise of VIN {worst[2]:g} V in; seed {model.SEED}")
    say("sndr_nonoise_db", sndr_quiet)
    say("sndr_db", sndr)

    # files for the datasheet's plots
    with open(os.path.join(rundir, "grid.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["vin_v", "f_hz", "role"])
        for vin in fit.GRID:
            out.writerow([f"{vin:.3f}", f"{f_of[vin]:.9e}", "grid"])
        for vin in fit.HELD_OUT:
            out.writerow([f"{vin:.3f}", f"{f_of[vin]:.9e}", "held_out"])
    entry = fit.corner_entry(fit.read_grid(os.path.join(rundir, "grid.csv")))
    entry["source"] = "grid.csv"
    with open(os.path.join(rundir, "fit.json"), "w") as handle:
        json.dump({"generated_by": f"python3 model/bench.py (the model bench) at {corner}",
                   "form": fit.FORM, "x0_v": model.X0, "corners": {corner: entry}},
                  handle, indent=2)
        handle.write("\n")
    full_scale = (model.frequency(model.VIN_HI, coef) - model.frequency(model.VIN_LO, coef)) \
        * model.TW / 2
    power = model.spectrum(codes.astype(float))
    with open(os.path.join(rundir, "spectrum.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["bin", "freq_hz", "dbfs"])
        for k, p in enumerate(power):
            dbfs = 10 * math.log10(max(p, 1e-30) / (full_scale ** 2 / 2))
            out.writerow([k, f"{k / (len(codes) * model.TW):.2f}", f"{dbfs:.3f}"])
    np.savetxt(os.path.join(rundir, "codes.txt"), codes, fmt="%d")
    with open(os.path.join(rundir, "noise.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["vin_v", "chain_uvrms", "jitter_uvrms", "legs_slow_uvrms", "total_uvrms",
                      "period_jitter_fs", "edge_current_ua", "divider_nv_rthz"])
        for r in rows:
            out.writerow([f"{r[0]:.2f}", f"{r[1] * 1e6:.2f}", f"{r[2] * 1e6:.3f}",
                          f"{r[3] * 1e6:.2f}", f"{r[4] * 1e6:.2f}", f"{r[5] * 1e15:.1f}",
                          f"{r[6] * 1e6:.2f}", f"{r[7] * 1e9:.1f}"])


def main():
    try:
        body()
    except (Fail, waves.BenchError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
