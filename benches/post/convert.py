"""Post script of the convert bench (the project's row converts, tt).

For each VALID pulse, rising at REFCLK rising edge m, the logic reports the ring's
rising edges between REFCLK rising edges m-42 and m-2 (sim/bazring_logic.spice,
rtl/bazring_logic.sv). This script counts those edges in the simulated RING and
prints the largest difference from the code (code_err_counts) and the last code.
"""
import waves


def body():
    data = waves.read("convert")
    t, half = data["time"], waves.vddd() / 2
    ref = waves.crossings(t, data["v(refclk)"], half)
    ring = waves.crossings(t, data["v(ring)"], half)
    found = waves.codes(data, half)
    if not found:
        raise waves.BenchError("no VALID pulse: the logic returned no code")
    worst = 0
    for rise, code in found:
        m = max(k for k, edge in enumerate(ref) if edge <= rise)
        if m < 42:
            raise waves.BenchError(f"VALID at {rise * 1e9:.1f} ns has no 42 REFCLK edges before it")
        start, stop = ref[m - 42], ref[m - 2]
        counted = sum(start <= edge < stop for edge in ring)
        print(f"code_at_{rise * 1e6:.2f}us = {code}")
        print(f"edges_at_{rise * 1e6:.2f}us = {counted}")
        worst = max(worst, abs(code - counted))
    waves.say("code_err_counts", worst)
    waves.say("code", found[-1][1])


waves.main(body)
