"""Block bench ring_cost (signoff/bazring.toml, no row): what the ring stage costs, beside
what the first cut's complementary starved pair costs, for the datasheet's Ring stage.

    signoff sim signoff/bazring.toml ring_cost --corner tt --out build/signoff/h_ring_cost

It runs two ngspice processes itself: give several corners with -j 1.

Two rings, each alone on ideal leg currents at VIN 0.35 V (I = VIN / 2 / 13.75 kohm, the
replicas fed 2 I each, as the ring_lin bench feeds them), each driving the extracted
restore and 20 fF:
- csl: the product's ring, the extracted ring core (current-source-load stage: an NMOS
  switch over an NMOS sink leg at 6 I, under an always-on PMOS source leg at 3 I);
- cmp: the first cut's ring core, the complementary starved pair (PMOS leg, inverter
  pair, NMOS leg, each leg at I), from its schematic as committed in c07302e
  (benches/lib/ring_core_first_cut.spice, with its own wire estimates: 1 fF a phase,
  20 fF a bias line). It is the ring that the design review measured as M1, and stands
  here only for comparison.

Mismatch (a sensitivity run): a voltage source in series with the gate (all fingers) of one
device at a time, +-2 mV, on stage 3 (input p3, output p4) and on each replica; the ring's
relative frequency shift per mV of gate offset is (f(+2 mV) - f(-2 mV)) / (4 mV f0). The
same for the ideal leg currents +-1 % gives the ring's own d ln f / d ln I, so that a
shift can be referred to VIN (I follows VIN / 2 in the chain), and for VDDA +-60 mV about
the corner's supply (the ring core's, the restore's and sleepb together; the leg currents
stay ideal) the ring's own supply sensitivity. In the extracted core a
device's fingers are found by their nets (gate, drain and source), and their number is
checked against the schematic's ng.

Static current: a 0 V source in series with stage 3's source leg (csl) or PMOS leg (cmp)
in the nominal run. Over the measured periods, the leg's current while its stage's output
rises (dv/dt above 2 % of its largest rise rate) charges the output; the rest flows through
the stage while its output falls or stays low: the static part. Seven stages carry it.

Flicker: each of those devices alone, at the schematic's size, diode-connected at its
current in the ring (legs at their leg current, the switch or each pair device at the edge
current of its stage at the switching point, each replica at 2 I), .noise of its gate
voltage, integrated over the model's band (122 Hz, the record's first bin, to 250 kHz).
Below a few hundred kHz this noise is slow against the ring (over 70 MHz), so it moves a
ring as a gate offset of the same size does: its part in VIN is the gate noise times the
device's sensitivity, over the sensitivity to VIN. Its gm/Id (from the diode's gate voltage
at 1.01 times the current) turns a sensitivity per mV into one per relative current.

Prints, for each ring R (csl, cmp): R_f0_mhz; R_dlnf_dlni (ring's d ln f / d ln I);
R_vin_pct_mv (relative frequency shift per mV of VIN); R_vdda_pct_100mv (relative
frequency shift per 100 mV of VDDA, %); for each device D (csl: sn sink leg,
sp source leg, sw switch, rn NMOS replica, rp PMOS replica; cmp: sn NMOS leg, sp PMOS leg,
in and ip the pair's NMOS and PMOS, rn, rp): R_D_pct_mv (relative frequency shift per mV of
gate offset, signed), R_D_gmid (1/V), R_D_weight (|d ln f / d ln I| for the current that
the offset moves, |pct_mv| x 10 / gm/Id), R_D_vn_uv (gate noise in the band, uVrms),
R_D_in_uv (its part referred to VIN, uVrms, one device);
R_i_ring_ua (VDDA current of the ring core: header and the replica's 2 I), R_i_leg_ua (stage
3's leg, mean), R_i_static_ua (its static part), R_i_static_ring_ua (7 x that),
R_static_share_pct (of the ring core's current), R_low_duty (share of the period with p4
below VDDA / 2). Notes give the two halves' agreement of each frequency.

Exits non-zero (with a line "error: ...") on an ngspice error, a missing output, a device
whose fingers are not found, a ring with too few periods or whose halves disagree by over
0.05 %, or a figure that is not a finite number.

Run time: two nominal transients, then 15 (csl) and 17 (cmp) transients and the device
decks, at most two ngspice processes at once. On one core: 927 s at tt, 909 s at ss_cold,
1087 s at ff_hot; 8.7, 8.0 and 9.7 min a corner on two processes, 26.5 min for
`--corner tt,ss_cold,ff_hot -j 1` (the run that the datasheet's Ring stage quotes).
"""
import concurrent.futures
import math
import os
import re
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import bench  # noqa: E402  (env, run_ngspice with its log check, say, Fail)
import waves  # noqa: E402  (wrdata reader, crossings)

VIN = 0.35
RVI = 13.75e3
I0 = VIN / 2 / RVI          # 12.73 uA
DV = 2e-3                   # gate offset, V
DI = 0.01                   # relative change of the ideal leg currents
DVDD = 0.06                 # change of VDDA (and of the restore's supply and sleepb)
F_LO, F_HI = bench.F_LO, bench.F_HI
SKIP, HALF = 8, 12          # periods skipped after the kick, periods in each measured half
STEP = "20p"                # steps of at most 20 ps, trapezoidal (as ring_lin)
FPA_MIN = 8e12              # Hz per A of I below either ring at every corner (nominal run)
FIRST_CUT = os.path.join(ROOT, "benches", "lib", "ring_core_first_cut.spice")
CELLS = os.path.join(ROOT, "cells", "ring_core.spice")

# devices of stage 3 and the replicas: (name, model, gate, {drain, source}, fingers)
CSL_DEVICES = [
    ("sn", "sg13_lv_nmos", "ibn", {"xs3_b", "vssr"}, 3),
    ("sp", "sg13_lv_pmos", "ibp", {"p4", "vddr"}, 3),
    ("sw", "sg13_lv_nmos", "p3", {"p4", "xs3_b"}, 3),
    ("rn", "sg13_lv_nmos", "ibn", {"ibn", "vssr"}, 1),
    ("rp", "sg13_lv_pmos", "ibp", {"ibp", "vddr"}, 2),
]
# schematic lines (instance name in its subcircuit) and current in units of I, for the
# flicker decks; the switch and the pair at their stage's edge current
CSL_SIZES = {"sn": ("ring_stage", "xsn", 6), "sp": ("ring_stage", "xsp", 3),
             "sw": ("ring_stage", "xin", 3), "rn": ("ring_core", "xrn", 2),
             "rp": ("ring_core", "xrp", 2)}
CMP_SIZES = {"sn": ("ring_stage", "xsn", 1), "sp": ("ring_stage", "xsp", 1),
             "in": ("ring_stage", "xin", 1), "ip": ("ring_stage", "xip", 1),
             "rn": ("ring_core", "xrn", 2), "rp": ("ring_core", "xrp", 2)}


def csl_core(netlist):
    """The extracted ring_core as ring_core_w, with a series gate source (a VCVS between the
    gate and its net, so the gate's charge still flows from the net) on each device of
    DEVICES, and stage 3's source leg on its own rail sp3; vddr and the offsets are ports."""
    lines = bench.cell_block(netlist, r"\.subckt ring_core\b", r"\.ends ring_core\b")
    found = {name: 0 for name, *_ in CSL_DEVICES}
    out = []
    for line in lines:
        tok = line.split()
        if line.startswith(".subckt"):
            out.append(line.replace("ring_core", "ring_core_w", 1)
                       + " vddr sp3 o_sn o_sp o_sw o_rn o_rp")
            continue
        if line.lower().startswith(".ends"):
            out += [f"e_{name} g_{name} {gate} o_{name} 0 1" for name, _, gate, _, _ in CSL_DEVICES]
            out.append(".ends ring_core_w")
            continue
        if tok and tok[0][0] in "Xx" and len(tok) > 5:
            d, g, s, model = tok[1], tok[2], tok[3], tok[5]
            for name, dmodel, gate, ends, _ in CSL_DEVICES:
                if model == dmodel and g == gate and {d, s} == ends:
                    found[name] += 1
                    tok[2] = f"g_{name}"
                    if name == "sp":
                        tok[1] = "sp3" if d == "vddr" else d
                        tok[3] = "sp3" if s == "vddr" else s
                    line = " ".join(tok)
                    break
        out.append(line)
    for name, _, _, _, fingers in CSL_DEVICES:
        if found[name] != fingers:
            raise bench.Fail(f"extracted ring_core: {found[name]} fingers of device {name}, "
                             f"{fingers} expected (net names changed?)")
    return "\n".join(out)


def cmp_core():
    """The first cut's ring core renamed (cmp_*), stage 3 as cmp_stage_t with series gate
    sources on its four devices and its PMOS leg on its own rail sp3; offsets are ports."""
    text = open(FIRST_CUT).read()
    core = bench.text_block(text, r"\.subckt ring_core\b", r"\.ends ring_core\b")
    stage = bench.text_block(text, r"\.subckt ring_stage\b", r"\.ends ring_stage\b")
    dummy = bench.text_block(text, r"\.subckt ring_dummy\b", r"\.ends ring_dummy\b")
    out = []
    for line in core:
        tok = line.split()
        if line.startswith(".subckt"):
            line = line.replace("ring_core", "cmp_core", 1) + " vddr sp3 o_sn o_sp o_in o_ip o_rn o_rp"
        elif line.startswith(".ends"):
            out += ["e_rn g_rn ibn o_rn 0 1", "e_rp g_rp ibp o_rp 0 1"]
            line = ".ends cmp_core"
        elif tok and tok[0] == "xs3":
            line = " ".join(tok[:-1] + ["sp3 o_sn o_sp o_in o_ip cmp_stage_t"])
        elif tok and tok[0] in ("xrn", "xrp"):
            tok[2] = "g_" + tok[0][1:]
            line = " ".join(tok)
        elif tok and tok[0].startswith("x") and tok[-1] in ("ring_stage", "ring_dummy"):
            line = " ".join(tok[:-1] + ["cmp_" + tok[-1][5:]])
        out.append(line)
    for line in stage:
        out.append(line.replace("ring_stage", "cmp_stage", 1))
    gates = {"xsp": ("sp", "ibp"), "xip": ("ip", "in"), "xin": ("in", "in"), "xsn": ("sn", "ibn")}
    for line in stage:
        tok = line.split()
        if line.startswith(".subckt"):
            line = line.replace("ring_stage", "cmp_stage_t", 1) + " sp3 o_sn o_sp o_in o_ip"
        elif line.startswith(".ends"):
            out += [f"e_{n} g_{n} {g} o_{n} 0 1" for n, g in gates.values()]
            line = ".ends cmp_stage_t"
        elif tok and tok[0] in gates:
            tok[2] = "g_" + gates[tok[0]][0]
            if tok[0] == "xsp":
                tok[3] = "sp3"
            line = " ".join(tok)
        out.append(line)
    for line in dummy:
        out.append(line.replace("ring_dummy", "cmp_dummy", 1))
    return "\n".join(out)


def ring_deck(header, netlist, ring, cases, tstop):
    """One ring's transients: each case is (tag, [alter lines], [undo lines])."""
    if ring == "csl":
        cells = csl_core(netlist)
        inst = "xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 vddr sp3 o_sn o_sp o_sw o_rn o_rp ring_core_w"
        offsets = ["sn", "sp", "sw", "rn", "rp"]
    else:
        cells = cmp_core()
        inst = "xring ibp ibn slp slpb p0 p1 p2 p3 p4 p5 p6 vdda 0 vddr sp3 o_sn o_sp o_in o_ip o_rn o_rp cmp_core"
        offsets = ["sn", "sp", "in", "ip", "rn", "rp"]
    runs = []
    for tag, alter, undo in cases:
        runs.append("\n".join(alter + [f"tran {STEP} {tstop:.6e} 0 {STEP}",
                                       f"wrdata {ring}_{tag} v(ring) v(p4) i(vam3) i(vdda)",
                                       "destroy all"] + undo))
    return f"""* ring_cost: {ring} ring alone on ideal leg currents, VIN {VIN} V
.include {header}
.include {netlist}
{cells}
vdda vdda 0 {{vdd}}
vbn vbn 0 {{vdd}}
vdr vdr 0 {{vdd}}
vslp slp 0 0
vslpb slpb 0 {{vdd}}
* ideal leg currents: 2 I into the NMOS replica (from its own supply), 2 I out of the PMOS
* replica (through the header, so the ring core's VDDA current holds it as in ring_path)
iibn vbn ibn dc {2 * I0:.6e}
iibp ibp 0 dc {2 * I0:.6e}
{inst}
vam3 vddr sp3 0
{chr(10).join(f"vo_{n} o_{n} 0 0" for n in offsets)}
xrest p6 ring slpb vdr 0 restore
cring ring 0 20f
.ic v(p0)=0 v(p1)={{vdd}} v(p2)=0 v(p3)={{vdd}} v(p4)=0 v(p5)={{vdd}} v(p6)=0
.option method=trapezoidal
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ring) v(p4) i(vam3) i(vdda)
{chr(10).join(runs)}
.endc
.end
"""


def cases_of(ring, nominal_only):
    offsets = ["sn", "sp", "sw", "rn", "rp"] if ring == "csl" else ["sn", "sp", "in", "ip", "rn", "rp"]
    if nominal_only:
        return [("nom", [], [])]
    out = []
    for n in offsets:
        for sign, tag in ((1, "p"), (-1, "m")):
            out.append((f"{n}_{tag}", [f"alter vo_{n} dc = {sign * DV:g}"], [f"alter vo_{n} dc = 0"]))
    vdd = waves.vdd()
    for sign, tag in ((1, "p"), (-1, "m")):
        v = vdd + sign * DVDD
        out.append((f"vdd_{tag}", [f"alter {src} dc = {v:.6g}" for src in ("vdda", "vdr", "vslpb")],
                    [f"alter {src} dc = {vdd:.6g}" for src in ("vdda", "vdr", "vslpb")]))
    for sign, tag in ((1, "p"), (-1, "m")):
        i2 = 2 * I0 * (1 + sign * DI)
        out.append((f"i_{tag}", [f"alter iibn dc = {i2:.6e}", f"alter iibp dc = {i2:.6e}"],
                    [f"alter iibn dc = {2 * I0:.6e}", f"alter iibp dc = {2 * I0:.6e}"]))
    return out


def frequency(name):
    """Frequency over 2 HALF periods after SKIP, and the two halves' disagreement (%)."""
    data = waves.read(name)
    edges = waves.crossings(data["time"], data["v(ring)"], waves.vdd() / 2)
    if len(edges) < SKIP + 2 * HALF + 1:
        raise bench.Fail(f"{name}: {len(edges) - 1} periods, {SKIP + 2 * HALF} needed")
    a, b, c = edges[SKIP], edges[SKIP + HALF], edges[SKIP + 2 * HALF]
    f1, f2 = HALF / (b - a), HALF / (c - b)
    agree = abs(f2 / f1 - 1) * 100
    if agree > 0.05:
        raise bench.Fail(f"{name}: the two halves disagree by {agree:.3f} %")
    return 2 * HALF / (c - a), agree, (a, c), data


def static_split(data, window):
    """Stage 3's leg: mean current, its static part (while p4 is not rising) and the share
    of the period with p4 below VDDA / 2, over the measured periods."""
    t, v, i = data["time"], data["v(p4)"], data["i(vam3)"]
    a, c = window
    rate = [(v[k] - v[k - 1]) / (t[k] - t[k - 1]) for k in range(1, len(t))]
    top = max(rate)
    q_all = q_static = t_low = 0.0
    half = waves.vdd() / 2
    for k in range(1, len(t)):
        if t[k] <= a or t[k - 1] >= c:
            continue
        dt = min(t[k], c) - max(t[k - 1], a)
        cur = 0.5 * (i[k] + i[k - 1])
        q_all += cur * dt
        if rate[k - 1] <= 0.02 * top:
            q_static += cur * dt
        if 0.5 * (v[k] + v[k - 1]) < half:
            t_low += dt
    span = c - a
    ring_i = -sum(0.5 * (data["i(vdda)"][k] + data["i(vdda)"][k - 1]) *
                  (min(t[k], c) - max(t[k - 1], a))
                  for k in range(1, len(t)) if t[k] > a and t[k - 1] < c) / span
    return q_all / span, q_static / span, t_low / span, ring_i


def size_of(path, subckt, inst):
    lines = bench.cell_block(path, rf"\.subckt {subckt}\b", rf"\.ends {subckt}\b")
    for line in lines:
        tok = line.split()
        if tok and tok[0] == inst:
            params = dict(x.split("=", 1) for x in tok[6:] if "=" in x)
            return tok[5], params["w"], params["l"], params.get("ng", "1")
    raise bench.Fail(f"{path}: no {inst} in {subckt}")


def noise_deck(header):
    """Each device alone, diode-connected at its current; .noise of its gate voltage, and
    its gate voltage at 1 and 1.01 times the current (gm/Id)."""
    lines, runs, names = [], [], []
    for ring, path, sizes in (("csl", CELLS, CSL_SIZES), ("cmp", FIRST_CUT, CMP_SIZES)):
        for dev, (subckt, inst, mult) in sizes.items():
            model, w, l, ng = size_of(path, subckt, inst)
            tag = f"{ring}_{dev}"
            cur = mult * I0
            if model.endswith("nmos"):
                lines += [f"x{tag} g{tag} g{tag} 0 0 {model} w={w} l={l} ng={ng} m=1",
                          f"i{tag} vdda g{tag} dc {cur:.6e} ac 1"]
            else:
                lines += [f"x{tag} g{tag} g{tag} vdda vdda {model} w={w} l={l} ng={ng} m=1",
                          f"i{tag} g{tag} 0 dc {cur:.6e} ac 1"]
            names.append((tag, cur))
            runs.append(f"noise v(g{tag}) i{tag} dec 50 {F_LO:.4f} {1.1 * F_HI:.0f}\n"
                        f"setplot previous\nwrdata nz_{tag} onoise_spectrum")
    ops = ["op", "wrdata vg_1 " + " ".join(f"v(g{t})" for t, _ in names)]
    ops += [f"alter i{t} dc = {c * 1.01:.6e}" for t, c in names]
    ops += ["op", "wrdata vg_101 " + " ".join(f"v(g{t})" for t, _ in names)]
    ops += [f"alter i{t} dc = {c:.6e}" for t, c in names]
    return f"""* ring_cost: the devices alone, diode-connected at their currents in the rings
.include {header}
vdda vdda 0 {{vdd}}
{chr(10).join(lines)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(ops)}
{chr(10).join(runs)}
.endc
.end
""", [t for t, _ in names]


def band_rms(name):
    data = waves.read(name)
    f, v = data["frequency"], data["onoise_spectrum"]
    if f[0] > F_LO * 1.001 or f[-1] < F_HI * 0.999:
        raise bench.Fail(f"{name}: spectrum from {f[0]:g} to {f[-1]:g} Hz")
    s = 0.0
    for k in range(1, len(f)):
        lo, hi = f[k - 1], min(f[k], F_HI)
        if hi <= lo:
            break
        p_lo = v[k - 1] ** 2
        p_hi = p_lo + (v[k] ** 2 - p_lo) * (hi - lo) / (f[k] - lo)
        s += 0.5 * (p_lo + p_hi) * (hi - lo)
    return math.sqrt(s)


def run_all(rundir, decks):
    for name, text in decks.items():
        with open(os.path.join(rundir, name), "w") as handle:
            handle.write(text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {n: pool.submit(bench.run_ngspice, rundir, n) for n in decks}
        return {n: f.result() for n, f in futures.items()}


def body():
    rundir = bench.env("SIGNOFF_DIR")
    header, netlist = bench.env("SIGNOFF_HEADER"), bench.env("SIGNOFF_NETLIST")
    start = time.time()
    # the nominal runs, long enough for the slowest ring expected; then the cases, each as
    # long as its ring's nominal run needs (a shift of a few % left over)
    tnom = (SKIP + 2 * HALF + 4) / (FPA_MIN * I0)
    times = run_all(rundir, {f"{r}_nom.sp": ring_deck(header, netlist, r, cases_of(r, True), tnom)
                             for r in ("csl", "cmp")})
    f0 = {r: frequency(f"{r}_nom")[0] for r in ("csl", "cmp")}
    nz, _ = noise_deck(header)
    decks = {f"{r}_cases.sp": ring_deck(header, netlist, r, cases_of(r, False),
                                        (SKIP + 2 * HALF + 2) / (0.95 * f0[r]))
             for r in ("csl", "cmp")}
    decks["devices.sp"] = nz
    times.update(run_all(rundir, decks))
    print("note: ngspice run times (s): " + ", ".join(f"{n} {t:.0f}" for n, t in times.items())
          + f"; all {time.time() - start:.0f} s with at most 2 processes; "
          f"{sum(times.values()):.0f} s on one core")
    analyse()


def analyse():
    """Figures from the simulations' outputs in $SIGNOFF_DIR."""
    vg1, vg101 = waves.read("vg_1"), waves.read("vg_101")
    for ring in ("csl", "cmp"):
        f_nom, agree, window, data = frequency(f"{ring}_nom")
        bench.say(f"{ring}_f0_mhz", f_nom / 1e6)
        notes = [f"nom {agree:.4f}"]

        def shift(tag, ring=ring, notes=notes):
            fp, ap, _, _ = frequency(f"{ring}_{tag}_p")
            fm, am, _, _ = frequency(f"{ring}_{tag}_m")
            notes.append(f"{tag} {max(ap, am):.4f}")
            return (fp - fm) / f_nom

        dlnf_dlni = shift("i") / (2 * DI)
        vin_pct_mv = dlnf_dlni / (VIN * 1e3) * 100      # I follows VIN
        bench.say(f"{ring}_dlnf_dlni", dlnf_dlni)
        bench.say(f"{ring}_vin_pct_mv", vin_pct_mv)
        bench.say(f"{ring}_vdda_pct_100mv", shift("vdd") / (2 * DVDD) * 0.1 * 100)
        devices = [n for n, *_ in CSL_DEVICES] if ring == "csl" else list(CMP_SIZES)
        for dev in devices:
            pct_mv = shift(dev) / (2 * DV * 1e3) * 100
            tag = f"{ring}_{dev}"
            gmid = math.log(1.01) / abs(vg101[f"v(g{tag})"][0] - vg1[f"v(g{tag})"][0])
            vn = band_rms(f"nz_{tag}")
            bench.say(f"{tag}_pct_mv", pct_mv)
            bench.say(f"{tag}_gmid", gmid)
            bench.say(f"{tag}_weight", abs(pct_mv) * 10 / gmid)
            bench.say(f"{tag}_vn_uv", vn * 1e6)
            bench.say(f"{tag}_in_uv", abs(pct_mv) * vn * 1e6 / vin_pct_mv)
        print(f"note: {ring}: the two halves' disagreement (%, worst of each pair): " + ", ".join(notes))
        i_leg, i_static, low, i_ring = static_split(data, window)
        bench.say(f"{ring}_i_ring_ua", i_ring * 1e6)
        bench.say(f"{ring}_i_leg_ua", i_leg * 1e6)
        bench.say(f"{ring}_i_static_ua", i_static * 1e6)
        bench.say(f"{ring}_i_static_ring_ua", 7 * i_static * 1e6)
        bench.say(f"{ring}_static_share_pct", 100 * 7 * i_static / i_ring)
        bench.say(f"{ring}_low_duty", low)


def main():
    try:
        body()
    except (bench.Fail, waves.BenchError, ValueError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
