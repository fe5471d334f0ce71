"""Post script of the fmax bench: the ring's frequency at VIN 0.55 V (the project's row
ring_fmax), taken as every ring bench takes it [R7]."""
import waves


def body():
    waves.say("fmax_mhz", waves.ring_frequency("ring_hi.txt") / 1e6)


waves.main(body)
