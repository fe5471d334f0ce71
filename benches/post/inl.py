"""Post script of the inl bench: frequency INL against a least-squares line over
the nine inputs 0.15 to 0.55 V, in % of the fitted span (row inl), and the
smallest rise between neighbouring inputs in % of the mean rise (row monotonic). The
nine frequencies, taken on the phase p0 and corrected for the step's error (a common
factor: benches/post/ringstep.py), are printed to nine digits: make model-fit fits the
model's curve to them."""
import ringstep
import waves

VIN = [0.15 + 0.05 * k for k in range(9)]
# the phase p0, whose edges slow with the ring (benches/inl.sp)
NODE = "v(xdut.p0)"


def body():
    f = [ringstep.frequency(f"ring_{x:.2f}", NODE)[1] for x in VIN]
    inl = max(abs(r) for r in waves.line_residuals(VIN, f))
    rises = [b - a for a, b in zip(f, f[1:])]
    mean_rise = (f[-1] - f[0]) / (len(VIN) - 1)
    for x, y in zip(VIN, f):
        print(f"f_{x * 1000:.0f}mv_mhz = {y / 1e6:.9g}")
    waves.say("inl_pct", inl)
    waves.say("rise_min_pct", min(rises) / mean_rise * 100)


waves.main(body)
