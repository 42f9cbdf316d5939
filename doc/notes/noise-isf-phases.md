# Noise: kicks at a fixed phase step collapsed at ff

The impulse sensitivity comes from charge kicks spaced by a guessed period, 1/(N f_ref). With a
step of 1/16 cycle between a stage's kicks, the ff run (ring at 796.4 MHz, not 800) put all
sixteen kicks of a stage within 0.09 of a cycle: the steps ran smoothly from +0.9 to -3 ps, and
the interpolated function was that arc stretched over the whole cycle.

Cause: a kick interval of 5 guessed periods plus 1/48 is 4.998 true periods at ff; the phase
error of 0.45 % over 5 cycles is as large as the planned step.

Fix: each stage's kicks step by a golden fraction of the cycle (0.618) instead; a frequency error
of 1 % changes that step by about 0.08 and the phases stay spread (tt, ss, ff all sample the whole
cycle, `python3 model/noise.py --self-test` at each corner, commit f7c1231). The phases used are
always the measured ones, from each kick's time against its node's own crossing.

Known limit: 13 kicks a stage sample the inverter stages' impulse sensitivity, which is narrow
(about a tenth of the cycle around each crossing), with one or two points per crossing; the
multiplexer's, which carries the dominant bias-line noise, is broad and well sampled. Kicks
triggered by the ring's own crossings at several levels would sample the crossings densely.

Check of kick size and phase count: with kicks of 2 fC instead of 1 fC and the sources read at 32
points of the cycle instead of 16, the steps double (linear) and the tt estimate moves from 109.0 to
107.8 ps (VCO devices 104.3 to 103.0 ps); same command, tt, commit 1633c6c with KICK_Q and M_PHASES
changed in the driver.

Kicks triggered by the ring's own crossings were tried on a small deck and dropped: a window of one
cycle around a guessed time holds both a rising and a falling crossing of the trigger, so the
charge of a smooth trigger function sums to zero over it, and a window shorter than a cycle needs
the phase it was meant to find.

A lock point at 794 MHz collapses the phases again: at tt, band 9, code 620 (794.1 MHz) a stage's
kicks, 15.618 guessed periods apart, fall 15.5 true periods apart, so they alternate between two
phases half a cycle apart (stage 1's steps read -3.0, +2.0, -3.2, +1.8, ...) and the method's check
read 2.82 MHz/uA against the DAC's 4.77. Cause: a ring 0.76 % below the guessed frequency turns
the golden step into a half cycle (15.618 x 0.9924 = 15.5). Fix used: lock codes within
0.3 % of 800 MHz (band 9, code 640: 800.6 MHz, check 5.96 MHz/uA; same command, tt, commit
aa5ab61). The kicks' spacing should follow the measured period (a first transient of the ring),
a change of model/noise.py.
