# Bazring datasheet: fixed sections (draft)

Draft of the datasheet's fixed sections, to be merged into the datasheet. Figures
from simulation name the command of the run that made them; where a run has not been
made yet, the figure is left out.

## What Bazring is

Bazring is the rail-sense voltage-to-frequency converter of a digitally controlled buck
regulator, product IP in IHP SG13G2 with sg13_lv devices. It returns a 12-bit code for
every 2.000 us window (500 kS/s): the number of rising edges of a ring oscillator whose
frequency rises with VIN.

- VIN (0.15 to 0.55 V) is halved by a high-ohmic rhigh divider and turned into a current
  (VIN / 2 over an rppd resistor, through an op-amp loop around an NMOS follower).
- A wide-swing cascode mirror feeds that current into the bias legs of a power-gated,
  current-starved seven-stage ring. A restoring buffer brings the ring to a full-swing
  clock, RING.
- Logic on VDDD counts RING with a Gray counter. It samples the count on REFCLK (20 MHz)
  through two flops and differences it every 40 REFCLK cycles: CODE, with a VALID pulse.
- In test mode (TEST high), TOUT carries the ring divided by 64 into a 10 pF tester pin,
  so that a production tester can trim gain and offset from two TOUT periods (Tester
  procedure, below).
- SLEEP turns off the op-amp, the mirror, the ring and the restoring buffer, and resets
  the logic. Only the bias current, which the system keeps on, flows.

The code is untrimmed. The regulator's firmware turns it into VIN with the gain and
offset from the tester (code = offset + gain x VIN).

## Pins

| pin | direction | domain, levels | function |
|---|---|---|---|
| VIN | analog in | 0.15 to 0.55 V, driven through 10 kohm | the sensed rail (or its scaled copy). It sees the 2:1 rhigh divider, at least 1 Mohm to VSS at every corner (the specification's divider row). No switch is in the path, so the divider draws from VIN in sleep as well |
| IBIAS | analog in | current input | 10 uA pushed in by the system from a current source, into an NMOS diode to VSS. **It must stay on in sleep**: the diode is always on, so the current always has a path, and the op-amp parks its output on this level in sleep so that the loop wakes quickly. The sleep current figure excludes it |
| REFCLK | digital in | VDDD | 20 MHz reference clock. The window is 40 REFCLK cycles (2.000 us), so the code scales with the REFCLK period |
| SLEEP | digital in | VDDD (0 / VDDD) | active high. Turns off the analog chain except the bias diode and resets both clock domains of the logic, asynchronously; each domain is released synchronously to its own clock (design review, finding R9). **High at power-up with REFCLK running.** It comes at VDDD's level while the analog cells run on VDDA: the bias cell brings it to VDDA's level, so any VDDD and VDDA within 1.08 to 1.32 V may be combined (design review of the first cut, F3) |
| TEST | digital in | VDDD (0 / VDDD) | active high; enables TOUT. Synchronised on the ring clock and taken only when the ring count's low six bits wrap, so TOUT starts and stops on whole periods (finding R8) |
| CODE[11:0] | digital out | VDDD | binary: the ring's rising edges in the last 2.000 us window, modulo 4096. Registered on the REFCLK rising edge at which VALID rises, and held until the next window's. The counted edges lie between REFCLK rising edges m-42 and m-2, where m is the edge at which VALID rises |
| VALID | digital out | VDDD | high for one REFCLK cycle when CODE is new, once every 40 REFCLK cycles. The first VALID after SLEEP falls comes from a whole window that starts more than 41 REFCLK cycles (2.05 us) after the wake |
| RING | digital out | VDDA, full swing; low in sleep | the restored ring clock. It drives the logic's clock input; the benches load it with 20 fF, and no larger load is verified |
| TOUT | digital out | VDDD | the ring divided by 64 while TEST is high (32 ring cycles high, 32 low); low while TEST is low and cleared at once by SLEEP. Drives a 10 pF tester pin from a tapered driver on VDDD, so its edges stay off the analog rail |
| VDDA | supply | 1.08 to 1.32 V | the analog chain: divider, bias, op-amp, V-to-I, mirror, ring, restoring buffer |
| VDDD | supply | 1.08 to 1.32 V | the logic and the TOUT driver. It is independent of VDDA |
| VSS | ground | 0 V | common to both domains |

The top cell's pins, in the order of the IP's top subcircuit (the top cell of the SPICE
netlist): VIN IBIAS REFCLK SLEEP TEST CODE[11:0] VALID RING TOUT VDDA VDDD VSS.

## Operating conditions

| quantity | min | typ | max | note |
|---|---|---|---|---|
| VDDA | 1.08 V | 1.2 V | 1.32 V | the code falls as VDDA rises: see Supply sensitivity |
| VDDD | 1.08 V | 1.2 V | 1.32 V | any level within the range, whatever VDDA is |
| temperature | -40 C | 27 C | 105 C | |
| VIN | 0.15 V | | 0.55 V | source resistance 10 kohm |
| IBIAS | | 10 uA | | pushed in; on in sleep as well |
| REFCLK | | 20 MHz | | running whenever SLEEP falls, and at power-up |
| TOUT load | | 10 pF | | only while TEST is high |
| RING load | | 20 fF | | the logic's clock input |

Sign-off corners: tt (1.2 V, 27 C); ss_cold (ss, 1.08 V, -40 C, resistors and capacitors
wcs); ff_hot (ff, 1.32 V, 105 C, bcs). VDDD is at the corner's supply level in each.

Power-up and wake:

1. Hold SLEEP high while the supplies come up, with REFCLK running and IBIAS on.
2. Lower SLEEP. The ring settles to within 1 % of its final frequency in at most
   500 ns (the specification's wake row).
3. The logic opens its first window more than 2.05 us after the wake. The first VALID
   comes one window (40 REFCLK cycles) later, so no code spans the wake.

## Supply sensitivity

The ring runs at about I / (7 C VDDA), because its phases swing from rail to rail. The
code therefore falls as VDDA rises. The table below gives the code at VIN 0.35 V against
VDDA, on the extracted ring, with each corner's process, temperature, resistors and
capacitors kept and only VDDA moved. It was made by `make vdda-sens`, which ran
`signoff sim signoff/bazring.toml vdda_sens --corner tt,ss_cold,ff_hot --at vdd=1.08,1.2,1.32 -j 2 --out build/signoff/vdda_sens`.
The count is the ring's edges in one 2.000 us window, before quantisation
(doc/vdda_sens.md, generated by that target).

| corner | count at VDDA 1.08 / 1.2 / 1.32 V | change per 100 mV of VDDA | in % of the count at 1.2 V |
|---|---|---|---|
| tt (27 C) | 364.6 / 332.4 / 302.4 | -25.9 counts | -7.80 % |
| ss (-40 C) | 326.5 / 302.5 / 280.9 | -19.0 counts | -6.29 % |
| ff (105 C) | 392.7 / 351.4 / 316.9 | -31.6 counts | -8.99 % |

Trim and use the converter at the same VDDA. The tester's gain and offset hold only at
the VDDA at which the two TOUT periods were measured. No row of the specification sets
a supply rejection, and the trim row's 2 % of span holds at a fixed corner supply.

## Tester procedure

The production tester takes a gain and an offset from one TOUT period at VIN 0.2 V and
one at 0.5 V. Together they predict the code at 0.35 V within 2 % of span at every corner
(the specification's trim row). TOUT is the ring divided by 64, and the code counts ring
edges in 2.000 us, so a TOUT period T stands for the count 64 x 2 us / T = 128 us / T.

1. Power up as above (SLEEP high, REFCLK running, IBIAS on). Set VDDA and VDDD to the
   levels at which the part will run; see Supply sensitivity.
2. Lower SLEEP, apply VIN = 0.5 V through the 10 kohm source, and raise TEST.
3. Measure TOUT from one rising edge to the next, at VDDD / 2. **Discard the first whole
   TOUT period after TEST rises, and the first after every VIN step** (design review,
   finding R8). TEST takes effect only when the ring count wraps, and the input settles
   after a step. Take a later whole period as T_0p5. The sign-off's trim bench takes the
   last whole period of each phase. Its phases last 1.66 us from the wake at 0.5 V and
   4.15 us from the step to 0.2 V, and each holds at least three TOUT rises. In the run
   below, the periods it used began 1.26 us after the wake at 0.5 V and 3.34 us after the
   step to 0.2 V; earlier periods are not verified.
4. Step VIN to 0.2 V, again discard the first whole period, and take a later one as
   T_0p2.
5. Lower TEST. TOUT stops after a whole high half and stays low.
6. Compute gain and offset with tester/trim.py, and store them for the firmware. The
   firmware turns each code into VIN = (code - offset) / gain.

tester/trim.py, from the command line (periods in seconds):

    python3 tester/trim.py T_0P2 T_0P5 [--code CODE ...] [--vin VIN ...]

It prints `gain = ... counts/V` and `offset = ... counts`, then the VIN of each code given
and the expected (unquantised) code of each VIN given.

Example: the trim bench at tt, run by
`signoff sim signoff/bazring.toml trim --corner tt --samples 0 -j 1 --out build/signoff/h_tester`,
measured the TOUT periods 666.29 ns at 0.2 V and 273.63 ns at 0.5 V (counts 192.11 and
467.79), and then the code 331 at 0.35 V with TEST low:

    $ python3 tester/trim.py 6.662897e-07 2.736295e-07 --code 331 --vin 0.35
    gain = 918.924 counts/V
    offset = 8.32383 counts
    vin(331) = 0.351146 V
    code(0.35) = 329.947

The code read 1.05 counts above the prediction, an error of 0.286 % of span (the trim
row's figure in that run; the limit is 2 %).

From Python:

    from tester import trim
    t = trim.trim(period_0p2_s, period_0p5_s)   # Trim(gain, offset)
    t.vin(code); t.code(vin)
    trim.period_from_rises(rise_times_s)        # last whole period; the first is discarded

Bad input is refused with a ValueError and a plain message, and the command line exits 1
with that message on stderr. The following are refused:

- a zero, negative or non-finite period;
- text that is not a number;
- a 0.5 V period that is not shorter than the 0.2 V one (swapped periods, or a ring that
  does not follow VIN).

`period_from_rises` needs at least three rises, in increasing order. The script's tests
are `make tester-test` (tests/tester, cases in tests/cases/tester_trim.json). The trim
bench's post script uses the same arithmetic by importing the script, so the trim row
judges this procedure.

Timer resolution (arithmetic on the example's figures, not a simulation): an error dT in
a period moves its count by count x dT / T = count^2 x dT / 128 us. At 0.5 V (467.8
counts, 273.6 ns) that is 1.71 counts for each ns; at 0.2 V (192.1 counts, 666.3 ns) it is
0.29 counts. Either count enters the prediction at 0.35 V with half its weight, so 1 ns of
error at 0.5 V moves the prediction by 0.85 counts, 0.23 % of the 368-count span, and at
0.2 V by 0.04 %. The error budget of the trim row is 2 %, so a period measurement with
well under 1 ns of error leaves it nearly whole.
