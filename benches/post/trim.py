"""Post script of the trim bench (row trim): the tester's gain and offset from one
TOUT period at VIN 0.2 V and one at 0.5 V predict the code at 0.35 V.

TOUT is the ring divided by 64, so a period T gives f = 64 / T and a window count
f * 2 us. The period used at each input is the last whole one of its phase;
the first period after TEST rises or VIN steps is never used [R8], so each phase
must hold at least two whole periods. The error is |code - prediction| in % of the
span that the same gain gives over 0.15 to 0.55 V.
"""
import waves

WINDOW_S = 2e-6
PHASES = {"0.5": (0.0, 1.7e-6), "0.2": (4.15e-6, 8.3e-6)}  # TEST high at these inputs (trim.sp)
CODE_AFTER = (4.1e-6, 4.3e-6)  # the VALID of the window 2.1..4.1 us at 0.35 V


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
    found = [(rise, code) for rise, code in waves.codes(data, half) if CODE_AFTER[0] < rise < CODE_AFTER[1]]
    if len(found) != 1:
        raise waves.BenchError(f"{len(found)} VALID pulses at 4.1..4.3 us, 1 expected (the window 2.1 to 4.1 us)")
    code = found[0][1]
    span = gain * 0.4
    waves.say("count_0p2", counts["0.2"])
    waves.say("count_0p5", counts["0.5"])
    waves.say("code_0p35", code)
    waves.say("predicted_0p35", predicted)
    waves.say("trim_err_pct", abs(code - predicted) / span * 100)


waves.main(body)
