"""Bazring tester procedure: gain and offset from two TOUT periods (the specification's
trim row; the datasheet's tester procedure).

TOUT is the ring divided by 64, and the code is the number of ring edges in one
2.000 us window, so a TOUT period T stands for the count 64 x 2 us / T. With TEST high,
the tester measures one whole TOUT period at VIN 0.2 V and one at 0.5 V, never the
first period after TEST rises or VIN steps (design review, finding R8). The line
through the two counts is

    code = offset + gain * VIN        (gain in counts per volt, offset in counts)

and turns a code into VIN, or VIN into the expected code.

Command line (periods in seconds):
    python3 tester/trim.py T_0P2 T_0P5 [--code CODE ...] [--vin VIN ...]
prints gain and offset, then VIN for each code and the expected code for each VIN.
Bad input (a zero, negative or non-finite period; a 0.5 V period not shorter than
the 0.2 V one) raises ValueError, and the command line exits 1 with its message.
"""
import math
import sys
from dataclasses import dataclass

DIVIDE = 64          # TOUT = ring / 64
WINDOW_S = 2.000e-6  # one conversion window: 40 REFCLK cycles at 20 MHz
VIN_LO = 0.2         # V, the first trim input
VIN_HI = 0.5         # V, the second trim input


def _number(value, what):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{what} is not finite: {value!r}")
    return x


def count_from_period(period_s, what="TOUT period"):
    """Ring edges in one window for a TOUT period in seconds: 64 x 2 us / T."""
    t = _number(period_s, what)
    if t <= 0:
        raise ValueError(f"{what} must be positive, got {t!r} s")
    return DIVIDE * WINDOW_S / t


def period_from_rises(rises_s, what="TOUT"):
    """The last whole TOUT period from rise times taken after TEST rose or VIN stepped:
    the first period is discarded (finding R8), so three rises at least are needed."""
    rises = [_number(r, f"{what} rise time") for r in rises_s]
    if len(rises) < 3:
        raise ValueError(f"{what}: {len(rises)} rises, 3 needed (a discarded first period and one more)")
    if any(b <= a for a, b in zip(rises, rises[1:])):
        raise ValueError(f"{what}: rise times are not increasing")
    return rises[-1] - rises[-2]


@dataclass(frozen=True)
class Trim:
    """code = offset + gain * VIN: gain in counts per volt, offset in counts."""
    gain: float
    offset: float

    def code(self, vin):
        """The expected code (unquantised) at VIN in volts."""
        return self.offset + self.gain * _number(vin, "VIN")

    def vin(self, code):
        """VIN in volts for a code."""
        return (_number(code, "code") - self.offset) / self.gain


def trim(period_0p2_s, period_0p5_s):
    """Gain and offset from one TOUT period at VIN 0.2 V and one at 0.5 V (seconds)."""
    lo = count_from_period(period_0p2_s, "TOUT period at 0.2 V")
    hi = count_from_period(period_0p5_s, "TOUT period at 0.5 V")
    if hi <= lo:
        raise ValueError(f"the TOUT period at 0.5 V ({float(period_0p5_s):.6g} s) is not shorter than "
                         f"the one at 0.2 V ({float(period_0p2_s):.6g} s): swapped, or the ring does not follow VIN")
    gain = (hi - lo) / (VIN_HI - VIN_LO)
    return Trim(gain=gain, offset=lo - gain * VIN_LO)


USAGE = "usage: python3 tester/trim.py T_0P2 T_0P5 [--code CODE ...] [--vin VIN ...]   (periods in s)"


def parse(argv):
    """Two periods, then --code and --vin options; a negative number is a value, not an option."""
    periods, asks = [], []
    args = iter(argv)
    for arg in args:
        if arg in ("--code", "--vin"):
            value = next(args, None)
            if value is None:
                raise ValueError(f"{arg} needs a value")
            asks.append((arg[2:], value))
        else:
            periods.append(arg)
    if len(periods) != 2:
        raise ValueError(f"two TOUT periods needed (at 0.2 V, then at 0.5 V), got {len(periods)}")
    return periods, asks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if any(a in ("-h", "--help") for a in argv):
        print(USAGE)
        return 0
    try:
        periods, asks = parse(argv)
        t = trim(*periods)
        lines = [f"gain = {t.gain:.6g} counts/V", f"offset = {t.offset:.6g} counts"]
        for kind, value in asks:
            if kind == "code":
                lines.append(f"vin({value}) = {t.vin(value):.6g} V")
            else:
                lines.append(f"code({value}) = {t.code(value):.6g}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
