"""Post script of the ring_lin bench: the ring's own f(I) on ideal leg currents.
Prints the INL against a least-squares line in % of span (inl_pct), the residual at
VIN 0.35 V signed (inl_mid_pct: + compressive, - expansive), the ratio of the end
frequencies, the span in ring counts per 2 us window and the end frequencies."""
import ringstep
import waves

VIN = [0.15 + 0.05 * k for k in range(9)]
WINDOW_S = 2e-6


def body():
    f = [ringstep.frequency(f"ring_{x:.2f}", "v(p0)")[1] for x in VIN]
    res = waves.line_residuals(VIN, f)
    for x, y, r in zip(VIN, f, res):
        print(f"f_{x * 1000:.0f}mv_mhz = {y / 1e6:.6g}")
        print(f"res_{x * 1000:.0f}mv_pct = {r:.4g}")
    waves.say("inl_pct", max(abs(r) for r in res))
    waves.say("inl_mid_pct", res[4])
    waves.say("f_ratio", f[-1] / f[0])
    waves.say("span_counts", (f[-1] - f[0]) * WINDOW_S)
    waves.say("f_lo_mhz", f[0] / 1e6)
    waves.say("f_hi_mhz", f[-1] / 1e6)


waves.main(body)
