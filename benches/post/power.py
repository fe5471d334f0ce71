"""Post script of the power bench: VDDA power averaged over whole ring periods."""
import waves


def body():
    data = waves.read("ring.txt")
    t, ring, i = data["time"], data["v(ring)"], data["i(vdda)"]
    edges = waves.crossings(t, ring, waves.vdd() / 2)
    waves.settled_frequency(edges, "ring.txt")  # the ring has settled before we average
    # the last two windows of whole periods, from one rising edge to another
    start, stop = edges[-1 - 2 * waves.WINDOW], edges[-1]
    charge = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b > a:
            charge += -(i[k - 1] + i[k]) / 2 * (b - a)  # the source's current is negative when it delivers
    current = charge / (stop - start)
    waves.say("idda_ua", current * 1e6)
    waves.say("power_mw", current * waves.vdd() * 1e3)


waves.main(body)
