"""Post script of the fmax bench: the ring's frequency at VIN 0.55 V (the project's row
ring_fmax), taken as every ring bench takes it [R7] and corrected for the step's error
(benches/post/ringstep.py) [F15]; fmax_raw_mhz is the frequency as simulated."""
import ringstep
import waves


def body():
    raw, f, n = ringstep.frequency("ring_hi.txt", "v(ring)")
    waves.say("fmax_mhz", f / 1e6)
    waves.say("fmax_raw_mhz", raw / 1e6)
    waves.say("steps_per_period", n)


waves.main(body)
