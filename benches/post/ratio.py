"""Post script of the ratio bench: ring frequency at VIN 0.55 V over that at 0.15 V
(row ratio, ratio_mismatch), the fast corner's highest frequency (ring_fmax_ff)
and the span in ring counts per 2 us window (row span) [R10]."""
import waves

WINDOW_S = 2e-6  # one conversion window: 40 REFCLK cycles at 20 MHz


def body():
    low = waves.ring_frequency("ring_lo.txt")
    high = waves.ring_frequency("ring_hi.txt")
    waves.say("f_lo_mhz", low / 1e6)
    waves.say("fmax_mhz", high / 1e6)
    waves.say("f_ratio", high / low)
    waves.say("span_counts", (high - low) * WINDOW_S)


waves.main(body)
