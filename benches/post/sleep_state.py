"""Post script of the sleep_state bench: the edges the ring holds in sleep.

An edge is a pair of neighbouring phases (p6 and p0 too) at the same level; a
seven-stage ring that runs has one, the held state p0..p6 = 0101010 has one, and
the plan's sleep state (p0 alone held) was seen to leave three. Read 1 ns before
each of the three falls of SLEEP; the most is printed as sleep_edges. The edges
20 ns after each fall are printed too (after_k), to show what a wake made of them.
"""
import waves


def body():
    data = waves.read("phases")
    t, half = data["time"], waves.vdd() / 2
    falls = waves.crossings(t, data["v(sleep)"], half, rising=False)
    if len(falls) != 3:
        raise waves.BenchError(f"{len(falls)} falls of SLEEP, 3 expected")
    most = 0
    for k, fall in enumerate(falls, 1):
        level = [waves.value_at(t, data[f"v(xdut.p{n})"], fall - 1e-9) > half for n in range(7)]
        edges = sum(level[n] == level[(n + 1) % 7] for n in range(7))
        later = [waves.value_at(t, data[f"v(xdut.p{n})"], fall + 20e-9) > half for n in range(7)]
        print(f"after_{k} = {sum(later[n] == later[(n + 1) % 7] for n in range(7))}")
        print(f"sleep {k}: phases p0 to p6 held at {''.join('1' if high else '0' for high in level)}")
        print(f"edges_{k} = {edges}")
        most = max(most, edges)
    waves.say("sleep_edges", most)


waves.main(body)
