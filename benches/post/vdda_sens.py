"""Post script of the vdda_sens bench: the ring frequency at VIN 0.35 V and the window
count it makes (ring edges in one 2.000 us window, unquantised), at the run's VDDA.
doc/vdda_sens.py gathers the runs at 1.08, 1.2 and 1.32 V into the datasheet's table."""
import waves

WINDOW_S = 2e-6  # one conversion window: 40 REFCLK cycles at 20 MHz


def body():
    f = waves.ring_frequency("ring_0.35")
    waves.say("f_mhz", f / 1e6)
    waves.say("count_0p35", f * WINDOW_S)


waves.main(body)
