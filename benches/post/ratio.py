"""Post script of the ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V
(row ratio, ratio_mismatch), the fast corner's highest frequency (ring_fmax_ff)
and the span in ring counts per 2 us window (row span) [R10]. Frequencies are taken on
the phase p0 and corrected for the step's error (benches/post/ringstep.py); the
correction is printed as step_err_pct (the simulated frequency's error at VIN 0.55 V)."""
import ringstep
import waves

WINDOW_S = 2e-6  # one conversion window: 40 REFCLK cycles at 20 MHz
NODE = "v(xdut.p0)"


def body():
    raw_lo, low, n_lo = ringstep.frequency("ring_lo.txt", NODE)
    raw_hi, high, n_hi = ringstep.frequency("ring_hi.txt", NODE)
    waves.say("f_lo_mhz", low / 1e6)
    waves.say("fmax_mhz", high / 1e6)
    waves.say("f_ratio", high / low)
    waves.say("span_counts", (high - low) * WINDOW_S)
    waves.say("steps_per_period", n_hi)
    waves.say("step_err_pct", (raw_hi / high - 1) * 100)


waves.main(body)
