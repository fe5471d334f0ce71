"""Post script of the ring_level bench: RING at the logic's first clock cell (sg13g2_buf_4
on VDDD) when VDDA and VDDD differ.

For each ring rate (lo: VIN 0.15 V, hi: 0.55 V, top: 0.70 V, over range) it reads RING at the
cell's input A and the cell's output X, skips the first SKIP ring periods after the kick, and
prints:
  f_R_mhz            the ring's mean frequency (rising edges of A at VDDA/2)
  ring_hi_R_v        RING's highest and lowest level at A
  ring_lo_R_v
  ring_duty_R_pct    RING's duty cycle at A, at VDDA/2 (what restore gives the logic)
  duty_R_pct         the cell's output duty cycle at VDDD/2 (mean over the periods),
  duty_min_R_pct     and its least and greatest over the periods
  duty_max_R_pct
  tpr_R_ps, tpf_R_ps delay from A at VDDA/2 to X at VDDD/2, rising and falling edges (mean)
  idd_R_ua           the cell's mean VDDD current, running
  missed_R           RING edges (rising and falling) after which X made no edge of the same
                     sense before RING's next edge of that sense, plus edges of X that no
                     RING edge made: 0 when every ring edge passes
and over the three rates: duty_min_pct, duty_max_pct (the least and greatest period's duty
cycle), tp_max_ps (the longest delay), ring_hi_min_v, edges (RING edges judged) and
edges_missed.
"""
import waves

RATES = (("lo", "0.15"), ("hi", "0.55"), ("top", "0.70"))


def paired(src, dst):
    """Each edge of src but the last opens a window that ends at src's next edge; the dst
    edges in it must be exactly one. Returns [(time, delay to that dst edge)] and the count
    of windows with none plus the dst edges beyond one in a window (0: every edge passed)."""
    delays, missed = [], 0
    for t, nxt in zip(src, src[1:]):
        after = [d for d in dst if t <= d < nxt]
        if after:
            delays.append((t, after[0] - t))
        missed += abs(len(after) - 1)
    return delays, missed


def body():
    va, vd = waves.vdd(), waves.vddd()
    worst = {"dmin": 100.0, "dmax": 0.0, "tp": 0.0, "hi": 9.0, "edges": 0, "missed": 0}
    for tag, vin in RATES:
        data = waves.read(f"level_{vin}")
        t, a, x = data["time"], data["v(a)"], data["v(x)"]
        ar_all = waves.crossings(t, a, va / 2)
        if len(ar_all) < waves.SKIP + 3:
            raise waves.BenchError(f"level_{vin}: {len(ar_all)} rising edges of RING")
        t0 = ar_all[waves.SKIP]
        period = (ar_all[-1] - t0) / (len(ar_all) - 1 - waves.SKIP)
        af_all = waves.crossings(t, a, va / 2, rising=False)
        xr_all = waves.crossings(t, x, vd / 2)
        xf_all = waves.crossings(t, x, vd / 2, rising=False)
        # every edge of RING from the kick on, against the cell's output
        dr, mr = paired(ar_all, xr_all)
        df, mf = paired(af_all, xf_all)
        # the figures: from SKIP periods after the kick
        ar = [e for e in ar_all if e >= t0]
        af = [e for e in af_all if e > t0]
        xr = [e for e in xr_all if e > t0]
        xf = [e for e in xf_all if e > t0]
        dr = [d for e, d in dr if e >= t0]
        df = [d for e, d in df if e >= t0]
        lvl = [v for tt, v in zip(t, a) if tt >= t0]
        # duty cycles: high time over period, from each rising edge to the next
        def duty(rise, fall):
            out = []
            for r0, r1 in zip(rise, rise[1:]):
                f = [e for e in fall if r0 < e < r1]
                if len(f) == 1:
                    out.append((f[0] - r0) / (r1 - r0) * 100)
            if not out:
                raise waves.BenchError(f"level_{vin}: no whole period to take a duty cycle from")
            return out
        d_ring = duty(ar, af)
        d_x = duty(xr, xf)
        if not dr or not df:
            raise waves.BenchError(f"level_{vin}: X made no edge after RING's")
        i = [v for tt, v in zip(t, data["i(vmc)"]) if t0 <= tt <= ar[-1]]
        tt_i = [tt for tt in t if t0 <= tt <= ar[-1]]
        q = sum((tt_i[k] - tt_i[k - 1]) * (i[k] + i[k - 1]) / 2 for k in range(1, len(i)))
        waves.say(f"f_{tag}_mhz", 1e-6 / period)
        waves.say(f"ring_hi_{tag}_v", max(lvl))
        waves.say(f"ring_lo_{tag}_v", min(lvl))
        waves.say(f"ring_duty_{tag}_pct", sum(d_ring) / len(d_ring))
        waves.say(f"duty_{tag}_pct", sum(d_x) / len(d_x))
        waves.say(f"duty_min_{tag}_pct", min(d_x))
        waves.say(f"duty_max_{tag}_pct", max(d_x))
        waves.say(f"tpr_{tag}_ps", sum(dr) / len(dr) * 1e12)
        waves.say(f"tpf_{tag}_ps", sum(df) / len(df) * 1e12)
        waves.say(f"idd_{tag}_ua", q / (tt_i[-1] - tt_i[0]) * 1e6)
        waves.say(f"missed_{tag}", mr + mf)
        worst["dmin"] = min(worst["dmin"], min(d_x))
        worst["dmax"] = max(worst["dmax"], max(d_x))
        worst["tp"] = max(worst["tp"], max(dr) * 1e12, max(df) * 1e12)
        worst["hi"] = min(worst["hi"], max(lvl))
        worst["edges"] += len(ar_all) + len(af_all) - 2
        worst["missed"] += mr + mf
    waves.say("duty_min_pct", worst["dmin"])
    waves.say("duty_max_pct", worst["dmax"])
    waves.say("tp_max_ps", worst["tp"])
    waves.say("ring_hi_min_v", worst["hi"])
    waves.say("edges", worst["edges"])
    waves.say("edges_missed", worst["missed"])


waves.main(body)
