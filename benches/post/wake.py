"""Post script of the wake bench.

wake_ns: for each wake (SLEEP falling), the time from SLEEP's fall to the start of
the first ring period from which every period's frequency stays within 1 % of the
final value, the kicked awake ring's frequency at the same input; the worst over
the three inputs and four wakes. The periods are those of the ring's phase p6 (NODE),
whose edges slow with the ring, so that the deck's step, a fixed share of the period,
places them at every input (RING's own edges take 70 to 90 ps at every input). A wake
is watched until SLEEP rises again, or until the run ends for the last one (wake.sp
sets the watch, 300 ns and 6 periods of the slowest ring, under the row's 500 ns); a wake
whose last period is still outside 1 % has not settled within its watch, and the bench
fails with an error (it can't report a time under the limit for it).
mode_err_pct: the largest difference, in %, between the mean frequency of the last
WINDOW periods watched after a wake and the kicked ring's: a ring that woke with
three edges instead of one differs by about 200 %.
"""
import waves

NODE = "v(xdut.p6)"
TOLERANCE = 0.01
VIN = ["0.15", "0.35", "0.55"]


def wake_times(name, f_final):
    data = waves.read(name)
    t, ring, sleep = data["time"], data[NODE], data["v(sleep)"]
    half = waves.vdd() / 2
    falls = waves.crossings(t, sleep, half, rising=False)
    rises = waves.crossings(t, sleep, half)
    if len(falls) != 4 or len(rises) != 3 or any(not f < r for f, r in zip(falls, rises)):
        raise waves.BenchError(f"{name}: {len(falls)} falls and {len(rises)} rises of SLEEP, 4 and 3 expected")
    ends = rises + [t[-1]]
    edges = waves.crossings(t, ring, half)
    results = []
    for fall, end in zip(falls, ends):
        watch = end - fall
        mine = [e for e in edges if fall < e <= end]
        if len(mine) < waves.WINDOW + 1:
            raise waves.BenchError(f"{name}: {len(mine)} ring edges in the {watch * 1e9:.0f} ns after the fall at {fall * 1e9:.1f} ns")
        freq = [1 / (b - a) for a, b in zip(mine, mine[1:])]
        bad = [k for k, f in enumerate(freq) if abs(f / f_final - 1) > TOLERANCE]
        if not bad:
            settle = mine[0] - fall
        elif bad[-1] == len(freq) - 1:
            raise waves.BenchError(f"{name}: the wake at {fall * 1e9:.1f} ns is still {freq[-1] / f_final - 1:+.2%} "
                                   f"off the final frequency at the end of its {watch * 1e9:.0f} ns watch")
        else:
            settle = mine[bad[-1] + 1] - fall
        last = waves.WINDOW / (mine[-1] - mine[-1 - waves.WINDOW])
        results.append((settle, abs(last / f_final - 1) * 100))
    return results


def body():
    worst_wake, worst_mode = 0.0, 0.0
    for vin in VIN:
        f_final = waves.ring_frequency(f"ref_{vin}", NODE)
        for k, (settle, mode) in enumerate(wake_times(f"wake_{vin}", f_final), 1):
            print(f"wake_{vin.replace('.', 'p')}_{k}_ns = {settle * 1e9:.4g}")
            worst_wake, worst_mode = max(worst_wake, settle), max(worst_mode, mode)
    waves.say("wake_ns", worst_wake * 1e9)
    waves.say("mode_err_pct", worst_mode)


waves.main(body)
