"""The model bench (command bench `model`, signoff/bazring.toml): rows model_match, sndr,
sndr_42 and noise, at each corner, on the extracted ring [R4, R5].

Run through signoff, which sets SIGNOFF_HEADER (models, corner, options), SIGNOFF_NETLIST
(the cells, ring_core and restore extracted) and SIGNOFF_DIR (this run's folder):
    signoff sim signoff/bazring.toml model --corner tt --samples 0 --out build/signoff/h_model

The model is model/bazring_model.py with the committed model/fit.json: at each corner a
cubic fitted to the inl bench's nine-point grid of an earlier run (make model-fit). This
bench checks that model against fresh transistor runs at five inputs that no fit has seen
[R4], and makes the model's noise estimate from .noise.

What it simulates (ten decks written into SIGNOFF_DIR, one simulation each, longest first,
at most JOBS ngspice processes at once):
- ring_NNN.sp: the whole analog chain, kicked ring runs as the inl bench's [R7]
  (.ic on p0 with the chain awake, run length and steps sized as the inl bench's, frequency
  once two 10-period windows agree) at the held-out inputs 0.175, 0.225, 0.325, 0.425 and
  0.525 V;
- weight_base.sp, weight_p.sp, weight_n.sp: the ring's weight on its two bias lines:
  ring_core and restore on ideal replica currents 2 I at VIN 0.35 V, kicked three times
  with the same steps: as fed, with the PMOS replica's current (the ibp line) 2 % higher,
  and with the NMOS replica's (ibn) 2 % higher;
  alpha_p and alpha_n are d ln f / d ln I of each line, and r = alpha_p / alpha_n. A stage
  rises at 3 Ip and falls at 6 In - 3 Ip, so to first order f follows In alone (r = 0);
  r measures what the legs' real ratio and the stage's fixed delays leave of Ip;
- chain_noise.sp: .noise of the whole analog chain at its operating point at VIN 0.15,
  0.35, 0.55 V, three outputs each: the legs' gate lines ibn and ibp (the V-to-I's and the
  mirror's output current noise as each leg sees it) and their difference, which gives the
  two lines' cross-spectrum; the 10 kohm source resistance is the driver's, made noiseless.
  Two operating points at VIN +- 5 mV give each line's signed DC gain from VIN;
- stage_noise.sp: .noise of one ring stage (ring_stage, cells/ring_core.spice, as
  written: its short-circuit current noise is its devices', which the drawn core's wiring
  capacitance does not change) biased at its switching point (input tied to output
  through 1 Gohm), its bias lines held by replicas fed 2 I from this corner's vtoi cell
  (I = VD / Rvi), output the stage's short-circuit current noise.

The chain's input-referred noise: each line's noise referred to VIN through its own DC
gain, x_n = v_n / g_n and x_p = v_p / g_p, weighted as the ring weighs them,
    x = (x_n + r x_p) / (1 + r),
    S_x = (S_n / g_n^2 + r^2 S_p / g_p^2 + 2 r Re S_np / (g_n g_p)) / (1 + r)^2,
with Re S_np = (S_n + S_p - S_diff) / 2 from the difference output.

What it prints: model_err_pct (worst error of the committed model at the held-out inputs,
% of the simulated frequency), sndr_db (4096 codes of a -1 dBFS tone of 83 cycles,
coherent, no window, in 250 kHz, through the committed model with the noise estimate in)
and noise_uvrms (input-referred, in 122 Hz..250 kHz, worst of the three inputs; an
estimate from .noise), the held-out frequencies, and the lines' weights.
Files: held.csv, spectrum.csv, codes.txt, noise.csv.

Exits non-zero (with a line "error: ...") on an ngspice error, a missing output, a ring
that did not settle, a model/fit.json without this corner, or a figure that is not a
finite number.

Run time: 3.4 CPU-minutes a corner (at tt, one core: `taskset -c 7 signoff sim
signoff/bazring.toml model --corner tt --samples 0`, beside five other single-core runs; such times vary by about 10 % with the machine's load); 1.1 minutes on four
cores.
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
FPA_MIN = 11.2e12          # Hz per A of nominal I, below every corner and sample (inl bench)
FPA_MAX = 15.5e12          # Hz per A, above every corner and sample (inl bench)
NPER = 27                  # run length in periods of the slowest expected ring (inl bench)
NSTEP = 130                # steps a period of the fastest expected ring (inl bench)
WEIGHT_VIN = 0.35          # where the ring's weight on its two bias lines is measured
WEIGHT_STEP = 1.02         # the replica current's step for that weight
K_REP = 2                  # each replica is fed K_REP * I by the mirror (cells/ring_core.spice)
NOISE_VIN = [0.15, 0.35, 0.55]
GAIN_DV = 5e-3             # VIN step for each bias line's DC gain, V
F_LO = 1 / (model.N_CODES * model.TW)   # 122 Hz: the record's first bin
F_HI = 0.5 / model.TW                   # 250 kHz: Nyquist at 500 kS/s
# ngspice processes at once, one thread each: the cores this process may use, at most
# four (signoff runs other benches beside it; in its faults phase, few)
JOBS = max(1, min(4, len(os.sched_getaffinity(0))))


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


def run_length(current):
    """(tstop, tstep) of a kicked ring run at nominal leg-defining current I (inl bench)."""
    return NPER / (FPA_MIN * current), 1 / (NSTEP * FPA_MAX * current)


def ring_control(lines):
    """The end of a kicked ring deck: integration as the inl bench's (trapezoidal, reltol
    1e-3, steps of at most 1/NSTEP of the fastest expected period), RING saved, the runs."""
    body = "\n".join(lines)
    return f"""* Integration and sizing as the inl bench's: trapezoidal, reltol 1e-3, steps of at most
* 1/{NSTEP} of the fastest expected period
.option method=trapezoidal reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring)
{body}
.endc
.end
"""


def ring_deck(header, netlist, points, part, tstop=None):
    """Kicked ring runs at the given inputs, each sized by run_length, or as long as tstop."""
    runs = []
    for vin in points:
        length, tstep = run_length(vin / 2 / RVI_NOM)
        tstop_here = tstop or length
        runs.append(f"alter vvin dc = {vin}\ntran {tstep:.6e} {tstop_here:.6e} 0 {tstep:.6e}\n"
                    f"wrdata ring_{vin:.3f} v(ring)")
    return f"""* model bench, {part}: kicked ring at VIN {', '.join(f'{v:g}' for v in points)} V
{chain_lines(header, netlist)}.ic v(xdut.p0)=0
{ring_control(runs)}"""


def weight_deck(header, netlist, line):
    """The ring alone on ideal replica currents at WEIGHT_VIN: as fed (line None), or with
    one line's replica current ("p" or "n") WEIGHT_STEP higher; the same steps in all three."""
    i_rep = K_REP * WEIGHT_VIN / 2 / RVI_NOM
    i_p = i_rep * (WEIGHT_STEP if line == "p" else 1)
    i_n = i_rep * (WEIGHT_STEP if line == "n" else 1)
    tstop, tstep = run_length(WEIGHT_VIN / 2 / RVI_NOM)
    name = f"weight_{line or 'base'}"
    return f"""* model bench: the ring's weight on its bias lines ibp and ibn ({name}), ring_core and
* restore on ideal replica currents {K_REP} I, I = {WEIGHT_VIN} V / 2 / {RVI_NOM:g} ohm
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vslp slp 0 0
vslpb slpb 0 {{vdd}}
iibn vdda ibn dc {i_n:.6e}
iibp ibp 0 dc {i_p:.6e}
xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 ring_core
xrest p6 ring slpb vdda 0 restore
* the logic's clock input and wire (estimate), as in the ring benches
cring ring 0 20f
* kick [R7]: every phase at its sleep-hold level, one edge (ring_lin bench)
.ic v(p0)=0 v(p1)={{vdd}} v(p2)=0 v(p3)={{vdd}} v(p4)=0 v(p5)={{vdd}} v(p6)=0
{ring_control([f"tran {tstep:.6e} {tstop:.6e} 0 {tstep:.6e}", f"wrdata {name} v(ring)"])}"""


def chain_noise_deck(header, netlist):
    runs = []
    for vin in NOISE_VIN:
        tag = f"{vin:.3f}"
        runs.append(f"""alter vvin dc = {vin + GAIN_DV}
op
wrdata chain_hi_{tag} v(xdut.ibn) v(xdut.ibp)
alter vvin dc = {vin - GAIN_DV}
op
wrdata chain_lo_{tag} v(xdut.ibn) v(xdut.ibp)
alter vvin dc = {vin}
op
let ivin = i(vvin)
wrdata chain_op_{tag} ivin
noise v(xdut.ibn) vvin dec 20 100 10meg
setplot previous
wrdata chain_n_{tag} onoise_spectrum inoise_spectrum
noise v(xdut.ibp) vvin dec 20 100 10meg
setplot previous
wrdata chain_p_{tag} onoise_spectrum inoise_spectrum
noise v(xdut.ibn, xdut.ibp) vvin dec 20 100 10meg
setplot previous
wrdata chain_d_{tag} onoise_spectrum""")
    return f"""* model bench: noise of the V-to-I and the mirror at the legs' gate lines ibn and ibp,
* and at their difference (the two lines' cross-spectrum), with each line's DC gain from VIN
{chain_lines(header, netlist, vin_ac=True)}.control
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(runs)}
.endc
.end
"""


def text_block(text, start, end, where="the netlist"):
    """Lines of a netlist's text from the line matching start to the one matching end."""
    out, inside = [], False
    for line in text.splitlines():
        if re.match(start, line):
            inside = True
        if inside:
            out.append(line)
            if re.match(end, line):
                return out
    raise Fail(f"{where}: no block from '{start}' to '{end}'")


def cell_block(path, start, end):
    """Lines of a cell file from the line matching start to the one matching end."""
    with open(path) as handle:
        return text_block(handle.read(), start, end, path)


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


def chain_noise(rundir, vin, temp_k, r):
    """Input-referred PSD (V^2/Hz) of the V-to-I and mirror, as a function of frequency.

    Each bias line's output noise is referred to VIN through its own DC gain (the model's
    f(VIN) has no dynamics, so noise above the loop's bandwidth is not amplified back up by
    dividing with the falling gain), and the two lines are weighted as the ring weighs
    them (r = alpha_p / alpha_n), their correlation kept through the cross-spectrum."""
    op = read_table(rundir, f"chain_op_{vin:.3f}")
    hi, lo = (read_table(rundir, f"chain_{side}_{vin:.3f}") for side in ("hi", "lo"))
    g_n = (hi["v(xdut.ibn)"][0] - lo["v(xdut.ibn)"][0]) / (2 * GAIN_DV)
    g_p = (hi["v(xdut.ibp)"][0] - lo["v(xdut.ibp)"][0]) / (2 * GAIN_DV)
    lines = {}
    for key in ("n", "p", "d"):
        data = read_table(rundir, f"chain_{key}_{vin:.3f}")
        lines[key] = (np.array(data["frequency"]), np.array(data["onoise_spectrum"]) ** 2, data)
    freq = lines["n"][0]
    if not all(np.allclose(lines[k][0], freq) for k in "pd"):
        raise Fail(f"chain noise at VIN {vin} V: the three outputs' frequencies differ")
    # each line's signed gain from two operating points must be the .noise run's own gain
    for key, gain in (("n", g_n), ("p", g_p)):
        data = lines[key][2]
        ac_gain = data["onoise_spectrum"][0] / data["inoise_spectrum"][0]
        if abs(abs(gain) / ac_gain - 1) > 0.02:
            raise Fail(f"chain noise at VIN {vin} V: line ib{key} DC gain {gain:.4g} from two "
                       f"operating points, {ac_gain:.4g} from .noise at {freq[0]:.0f} Hz")
    s_n, s_p, s_d = lines["n"][1], lines["p"][1], lines["d"][1]
    cross = (s_n + s_p - s_d) / 2
    psd = (s_n / g_n ** 2 + r ** 2 * s_p / g_p ** 2 + 2 * r * cross / (g_n * g_p)) / (1 + r) ** 2
    if not np.all(psd > 0):
        raise Fail(f"chain noise at VIN {vin} V: the weighted lines' PSD is not positive")
    # the divider must show its own thermal noise, 4 k T R referred to VIN: a kit whose
    # resistors made no noise in .noise would read far below it
    ivin = abs(op["ivin"][0])
    r_div = vin / ivin - 10e3
    floor = 4 * K_B * temp_k * r_div
    at_10k = np.interp(np.log(1e4), np.log(freq), psd)
    if at_10k < 0.9 * floor:
        raise Fail(f"chain noise at VIN {vin} V, 10 kHz: {math.sqrt(at_10k) * 1e9:.1f} nV/rtHz, "
                   f"under the divider's own {math.sqrt(floor) * 1e9:.1f} nV/rtHz: the "
                   "resistors make no noise in .noise")
    parts = {"ibn": s_n / g_n ** 2, "ibp": s_p / g_p ** 2}
    return freq, psd, math.sqrt(floor), parts


def line_weights(rundir):
    """alpha_p, alpha_n (d ln f / d ln I of each line) and r = alpha_p / alpha_n."""
    f0 = waves.ring_frequency("weight_base")
    f_p = waves.ring_frequency("weight_p")
    f_n = waves.ring_frequency("weight_n")
    alpha_p = math.log(f_p / f0) / math.log(WEIGHT_STEP)
    alpha_n = math.log(f_n / f0) / math.log(WEIGHT_STEP)
    if not alpha_n > 0:
        raise Fail(f"ring weight: f does not rise with the ibn line's current ({f0:.6e} Hz, "
                   f"{f_n:.6e} Hz with {WEIGHT_STEP - 1:.0%} more)")
    return alpha_p, alpha_n, alpha_p / alpha_n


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


def committed_fit(corner):
    """The corner's coefficients from the committed model/fit.json (make model-fit)."""
    path = os.path.join(ROOT, "model", "fit.json")
    with open(path) as handle:
        data = json.load(handle)
    if corner not in data.get("corners", {}):
        raise Fail(f"{path} has no fit at {corner}: make model-fit from a run at every corner")
    return data["corners"][corner]["coef"]


def body():
    rundir = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    temp_k = float(env("SIGNOFF_TEMP")) + 273.15
    env("SIGNOFF_VDD")
    coef = committed_fit(corner)

    # longest first: the chain's ring runs, the ring alone, the chain's .noise, the stage's
    decks = {f"ring_{vin * 1000:.0f}.sp": ring_deck(header, netlist, [vin], "held-out input")
             for vin in fit.HELD_OUT}
    decks.update({f"weight_{line or 'base'}.sp": weight_deck(header, netlist, line)
                  for line in (None, "p", "n")})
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
    rerun_slow_rings(rundir, header, netlist)
    analyse(rundir, corner, temp_k, coef)


def rerun_slow_rings(rundir, header, netlist):
    """A held-out ring slower than the slowest the bench expects (FPA_MIN) holds fewer periods
    than the settling rule needs; it is run once more, as long as its own measured rate needs
    for NPER periods. A ring that is still short after that fails the bench in analyse."""
    need = waves.SKIP + 2 * waves.WINDOW + 1
    for vin in fit.HELD_OUT:
        name = f"ring_{vin:.3f}"
        data = read_table(rundir, name)
        edges = waves.crossings(data["time"], data["v(ring)"], waves.vdd() / 2)
        if len(edges) - 1 >= need:
            continue
        if len(edges) < 3:
            raise Fail(f"{name}: {len(edges)} ring edges in {data['time'][-1] * 1e9:.0f} ns")
        rate = (len(edges) - 1) / (edges[-1] - edges[0])
        tstop = 1.1 * NPER / rate
        print(f"note: VIN {vin} V: {len(edges) - 1} periods ({rate / 1e6:.1f} MHz), slower than "
              f"the bench expects; run again for {tstop * 1e9:.0f} ns")
        deck = ring_deck(header, netlist, [vin], "run again, longer", tstop=tstop)
        with open(os.path.join(rundir, "ring_again.sp"), "w") as handle:
            handle.write(deck)
        run_ngspice(rundir, "ring_again.sp")


def analyse(rundir, corner, temp_k, coef):
    """Figures and files from the simulations' outputs in rundir, for the committed model coef."""
    # frequency at every held-out input, the inl bench's way [R7], against the model
    f_of = {vin: waves.ring_frequency(f"ring_{vin:.3f}") for vin in fit.HELD_OUT}
    held = [f_of[v] for v in fit.HELD_OUT]
    held_err = fit.errors_pct(coef, fit.HELD_OUT, held)
    for vin in fit.HELD_OUT:
        say(f"f_{vin * 1000:.0f}mv_mhz", f_of[vin] / 1e6)
    for vin, err in zip(fit.HELD_OUT, held_err):
        say(f"err_{vin * 1000:.0f}mv_pct", err)
    say("model_err_pct", max(abs(e) for e in held_err))

    # the ring's weight on its two bias lines
    alpha_p, alpha_n, r = line_weights(rundir)
    say("alpha_ibn", alpha_n)
    say("alpha_ibp", alpha_p)
    say("ibp_weight", r)

    # noise estimate at three inputs; the worst is the figure and goes into the SNDR record
    worst = None
    rows = []
    for vin in NOISE_VIN:
        freq, psd_chain, floor, parts = chain_noise(rundir, vin, temp_k, r)
        white, slow, sigma_period, i_edge = stage_noise(rundir, vin, coef)
        chain_fn = model.loglog_psd(freq, psd_chain)

        def total(f, chain_fn=chain_fn, white=white, slow=slow):
            return chain_fn(f) + white + slow(f)
        rms_chain = model.band_rms(chain_fn, F_LO, F_HI)
        rms_lines = {k: model.band_rms(model.loglog_psd(freq, v), F_LO, F_HI) for k, v in parts.items()}
        rms_jitter = math.sqrt(white * (F_HI - F_LO))
        rms_slow = model.band_rms(slow, F_LO, F_HI)
        rms = model.band_rms(total, F_LO, F_HI)
        rows.append((vin, rms_chain, rms_lines["ibn"], rms_lines["ibp"], rms_jitter, rms_slow,
                     rms, sigma_period, i_edge, floor))
        say(f"noise_{vin * 1000:.0f}mv_uvrms", rms * 1e6)
        print(f"note: VIN {vin} V, input-referred: V-to-I and mirror {rms_chain * 1e6:.1f} uVrms "
              f"(ibn line alone {rms_lines['ibn'] * 1e6:.1f}, ibp line alone "
              f"{rms_lines['ibp'] * 1e6:.1f}, weighted {r:+.4f}); one ring stage: jitter "
              f"{sigma_period * 1e15:.0f} fs rms a period at {i_edge * 1e6:.1f} uA an edge, "
              f"{rms_jitter * 1e6:.2f} uVrms, its legs' slow noise {rms_slow * 1e6:.1f} uVrms; "
              f"divider's own {floor * 1e9:.0f} nV/rtHz")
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
          f"in {F_HI / 1e3:.0f} kHz, through the committed model (model/fit.json) at this "
          f"corner; noise of VIN {worst[2]:g} V in; seed {model.SEED}")
    say("sndr_nonoise_db", sndr_quiet)
    say("sndr_db", sndr)

    # files for the datasheet's plots and for make model-fit
    with open(os.path.join(rundir, "held.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["vin_v", "f_hz", "model_hz", "err_pct"])
        for vin, f, err in zip(fit.HELD_OUT, held, held_err):
            out.writerow([f"{vin:.3f}", f"{f:.9e}", f"{float(model.frequency(vin, coef)):.9e}",
                          f"{err:.6f}"])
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
        out.writerow(["vin_v", "chain_uvrms", "ibn_line_uvrms", "ibp_line_uvrms", "jitter_uvrms",
                      "legs_slow_uvrms", "total_uvrms", "period_jitter_fs", "edge_current_ua",
                      "divider_nv_rthz"])
        for row in rows:
            out.writerow([f"{row[0]:.2f}", f"{row[1] * 1e6:.2f}", f"{row[2] * 1e6:.2f}",
                          f"{row[3] * 1e6:.2f}", f"{row[4] * 1e6:.3f}", f"{row[5] * 1e6:.2f}",
                          f"{row[6] * 1e6:.2f}", f"{row[7] * 1e15:.1f}", f"{row[8] * 1e6:.2f}",
                          f"{row[9] * 1e9:.1f}"])


def main():
    try:
        body()
    except (Fail, waves.BenchError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
