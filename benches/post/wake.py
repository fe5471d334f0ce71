"""Post script of the wake bench.

wake_ns: for each wake (SLEEP falling), the time from SLEEP's fall to the start of
the first ring period from which every period's frequency stays within 1 % of the
final value, the kicked awake ring's frequency at the same input; the worst over
the three inputs and four wakes. A wake whose last periods are still outside 1 %
within the 700 ns watched prints the watched length, a lower bound, and fails.
mode_err_pct: the largest difference, in %, between the mean frequency of the last
WINDOW periods watched after a wake and the kicked ring's: a ring that woke with
three edges instead of one differs by about 200 %.
"""
import waves

WATCH = 700e-9
TOLERANCE = 0.01
VIN = ["0.15", "0.35", "0.55"]


def wake_times(name, f_final):
    data = waves.read(name)
    t, ring, sleep = data["time"], data["v(ring)"], data["v(sleep)"]
    half = waves.vdd() / 2
    falls = waves.crossings(t, sleep, half, rising=False)
    if len(falls) != 4:
        raise waves.BenchError(f"{name}: {len(falls)} falls of SLEEP, 4 expected")
    edges = waves.crossings(t, ring, half)
    results = []
    for fall in falls:
        mine = [e for e in edges if fall < e <= fall + WATCH]
        if len(mine) < waves.WINDOW + 1:
            raise waves.BenchError(f"{name}: {len(mine)} ring edges in the {WATCH * 1e9:.0f} ns after the fall at {fall * 1e9:.1f} ns")
        freq = [1 / (b - a) for a, b in zip(mine, mine[1:])]
        bad = [k for k, f in enumerate(freq) if abs(f / f_final - 1) > TOLERANCE]
        if not bad:
            settle = mine[0] - fall
        elif bad[-1] == len(freq) - 1:
            settle = WATCH
        else:
            settle = mine[bad[-1] + 1] - fall
        last = waves.WINDOW / (mine[-1] - mine[-1 - waves.WINDOW])
        results.append((settle, abs(last / f_final - 1) * 100))
    return results


def body():
    worst_wake, worst_mode = 0.0, 0.0
    for vin in VIN:
        f_final = waves.ring_frequency(f"ref_{vin}")
        for k, (settle, mode) in enumerate(wake_times(f"wake_{vin}", f_final), 1):
            print(f"wake_{vin.replace('.', 'p')}_{k}_ns = {settle * 1e9:.4g}")
            worst_wake, worst_mode = max(worst_wake, settle), max(worst_mode, mode)
    waves.say("wake_ns", worst_wake * 1e9)
    waves.say("mode_err_pct", worst_mode)


waves.main(body)
