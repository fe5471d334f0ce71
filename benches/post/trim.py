"""Post script of the trim bench (row trim): the tester's gain and offset from one
TOUT period at VIN 0.2 V and one at 0.5 V predict the code at 0.35 V.

TOUT is the ring divided by 64, so a period T gives f = 64 / T and a window count
f * 2 us. The period used at each input is the last whole one before VIN steps;
the first period after TEST rises or VIN steps is never used [R8], so each phase
must hold at least two whole periods. The error is |code - prediction| in % of the
span that the same gain gives over 0.15 to 0.55 V.
"""
import waves

WINDOW_S = 2e-6
PHASES = {"0.2": (0.0, 2.2e-6), "0.5": (2.2e-6, 3.3e-6)}  # VIN steps at 2.2 and 3.3 us (trim.sp)


def period(edges, start, stop, what):
    mine = [e for e in edges if start < e < stop]
    if len(mine) < 3:
        raise waves.BenchError(f"{what}: {len(mine)} TOUT rises, 3 needed (a discarded first period and one more)")
    return mine[-1] - mine[-2]


def body():
    data = waves.read("trim")
    t, half = data["time"], waves.vddd() / 2
    tout = waves.crossings(t, data["v(tout)"], half)
    counts = {vin: 64 / period(tout, a, b, f"VIN {vin} V") * WINDOW_S for vin, (a, b) in PHASES.items()}
    gain = (counts["0.5"] - counts["0.2"]) / 0.3
    predicted = counts["0.2"] + gain * 0.15
    found = [(rise, code) for rise, code in waves.codes(data, half) if rise > 6.0e-6]
    if len(found) != 1:
        raise waves.BenchError(f"{len(found)} VALID pulses after 6 us, 1 expected (the window 4.1 to 6.1 us)")
    code = found[0][1]
    span = gain * 0.4
    waves.say("count_0p2", counts["0.2"])
    waves.say("count_0p5", counts["0.5"])
    waves.say("code_0p35", code)
    waves.say("predicted_0p35", predicted)
    waves.say("trim_err_pct", abs(code - predicted) / span * 100)


waves.main(body)
