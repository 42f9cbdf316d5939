# Noise: the VCO's bias mirrors miss the jitter budget by about 7x

The noise budget (model/noise.py) puts the jitter, 10 kHz to 25 MHz at 800 MHz, far above the
specification's 15 ps. It is an estimate; the figures below come from
`python3 model/noise.py --self-test` on commit f7c1231, run under signoff's environment for each
corner (the loop numbers of architecture section 3 at every corner: Kp 145 MHz/V, Icp 80 uA,
R 5 kohm, C2 1 pF, Kdac 0.28 MHz a LSB, k = 2/1024, sigma_theta 5 ps; the lock points of the loop
bench's fit at commit d9b9114).

| corner | band, code | f (MHz) | free-running L(1 MHz) | jitter | VCO devices | bias refs | DAC | V2I | filter R (R15) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 10, 559 | 800.3 | -74.4 dBc/Hz | 109 ps | 104 ps | 25.5 | 15.3 | 10.6 | 4.3 |
| ss 125 C 1.71 V | 13, 473 | 801.2 | -76.9 dBc/Hz | 81 ps | 74.5 ps | 25.1 | 15.7 | 10.9 | 2.6 |
| ff -40 C 1.89 V | 8, 647 | 796.4 | -72.7 dBc/Hz | 134 ps | 130 ps | 25.3 | 13.6 | 9.6 | 10.7 |

Charge pump, loop filter R, sigma-delta, bang-bang dither, divider/PFD/BBPD and the reference stay
under 2 ps each. The target of architecture section 4 is L(1 MHz) <= -96 dBc/Hz for the VCO with
its references (R8); the estimate is about 20 dB above it.

Cause: flicker noise of the small devices that carry ca and cb into the multiplexers' heads and
feet (lines a and b of hk_vco_core), which the mirror ratios multiply on the way. Free-running
L(1 MHz) of the largest single lines at tt: xvco.xdna (NMOS diode of nga, W 1.28 / L 0.3, about
0.4 um2) -79.1, xvco.xna (W 4 / L 1) -82.7, xvco.xsa0 -82.9, xvco.xsa2 -87.4, xvco.xdnb -88.2,
xvco.xdpa (W 6 / L 0.3) -89.3 dBc/Hz; the same devices lead at ss and ff, with line i's xsi0 and xdni
next at ff. Each carries the whole line's current, and every mirror step after it (0.4 I(ca)
into xna, the band segments into pga, 12.5x and 40x into the heads and feet) passes its noise on
as a fraction of the line. The method's own check agrees with the loop's measured gain: the
frequency shift for a current pulled from ca and pushed into cb, read from the impulse
sensitivity and the held-node transfer, is 5.12 MHz/uA at tt against the DAC's 0.28 MHz / 58.65 nA
= 4.77 MHz/uA.


## Attempts on hk_vco_core's bias lines

Each run: `NOISE_LOCK=BAND,CODE python3 model/noise.py --self-test` under the environment of
`signoff sim signoff/haakclk.toml vco --corner CORNER` (loop numbers as above), and the vco bench
`signoff sim signoff/haakclk.toml vco --corner tt`, `... --corner ss --at temp=125`, `... --corner ff
--at temp=-40,125`. The lock point is the band and code at which the changed core runs near 800 MHz
with C in 0.5 to 0.75, where calibration leaves it (review R11): every attempt moved the law up, and
at a code 4 to 9 % off 800 MHz the kicks, spaced for 800 MHz, no longer spread over the cycle (at
ff the method's own check then read -3.4 MHz/uA against the DAC's +4.77), so those runs give no
figure (their kick steps drifted smoothly from kick to kick instead of scattering). The first estimate's runs failed on this branch until model/noise.py gave the core its
`byp` port (held low, open, as in lock); the rows "before" below are those reruns.

| | commit | tt 27 C: lock, f | L(1 MHz) | VCO devices | jitter | ff -40 C: lock, f | L(1 MHz) | VCO devices | jitter |
|---|---|---|---|---|---|---|---|---|---|
| before | 969e1a5 | 10, 559: 800.3 MHz | -74.6 | 101.6 ps | 106.6 ps | 8, 647: 796.4 MHz | -73.2 | 122.5 ps | 126.5 ps |
| 1 | 3aa7f5b | 10, 559: 839.2 MHz | -78.8 | 51.6 | 62.3 (839 MHz) | 8, 647: 870 MHz | check failed | | |
| 2 | d57e633 | 10, 450: 801.0 MHz | -80.8 | 39.0 | 50.2 | 8, 647: 821 MHz | check failed | | |
| 3 | 6db1c09 | 9, 620: 792.4 MHz | -81.3 | 38.7 | 47.4 | 7, 750: 789.6 MHz | -79.4 | 48.9 | 60.2 |

The vco bench on each (range_low <= 500, range_high >= 800, band_overlap >= 10 %, mode_errors = 0,
ref_filter_khz <= 50; fmin / fmax in MHz, overlap %, ref_filter kHz):

| | tt -40 / 125 C | ss 125 C | ff -40 / 125 C |
|---|---|---|---|
| before | 196 / 212.8, 1454 / 1365, 52.86, 30.86, 0 | (1099 fmax in the README's run) | (318.2 fmin at 125 C in the README's run) |
| 1 | 192.1 / 221.2, 1494 / 1410, 61.11, 25.72, 0 | 163.4, 1132, 65, 20.37, 0 | 248.8 / 371.6, 1889 / 1850, 60.4, 33.35, 0 |
| 2 | not run | failed: band 7 code 1023 stopped | 227.4 / 352.5, 1816 / 1816, 59.21, 33.35, 0 |
| 3 | 200.5 / 228, 1514 / 1427, 60.4, 25.72, 0 | 169.8, 1150, 64.18, 20.37, 0 | 259.5 / 376.9, 1913 / 1863, 57.99, 33.35, 0 |

1. Lines a, b, i: the NMOS mirrors whose both sides are in the lines (xna into xsa0..3, xnb into
   xsb0..3, xdi into xsi0..3) at L = 4 and four times the width (16x the area at the same W/L);
   the NMOS diodes that feed the ring's feet (xdna, xdnb, xdni) as four devices of L = 0.3 in
   series, each four times as wide (doc/notes/vco-mirror-stacks.md: a single long diode mirrors
   0.35x). xdna fell from -79.6 to -94.4 dBc/Hz; xna and xsa0 only by 5 dB (-87.9, -88.2): the
   kit's flicker falls far less than 1/(W L) when L grows at a fixed current, since the longer
   device sits deeper in weak inversion and its gm/Id rises (a W 16 / L 4 diode into its copy:
   -5.8 dB of relative current noise at 20 uA against the W 4 / L 1 pair, tt, .noise).
2. Source resistors under xna, xnb and the segments (6 kohm under the diode, gm R ~ 2): the
   lines' NMOS fell another 9 dB (xna -97.0), the resistors' thermal noise at -99 dBc/Hz; the ring
   stopped at ss 125 C (doc/notes/vco-degeneration.md), so the resistors were dropped.
3. Attempt 1 with lines a and b at twice the current: the copies of ca and cb (xma, xmca, xmb, xmcb)
   at W 64, xna and xnb at W 32, the segments, their switches and the PMOS diodes xdpa, xdqa, xdpb,
   xdqb twice as wide, so that by design the node voltages and the heads' and feet's currents stay
   as they were, and each of these devices' flicker, relative to its current, falls 3 dB. The core draws 0.14 mW
   more at ss 125 C and 0.26 to 0.36 mW more at ff (power_800_mw 1.956, 2.744, 3.07 mW).

Attempt 3 stands: at tt the jitter estimate falls from 106.6 to 47.4 ps and L(1 MHz) from -74.6 to
-81.3 dBc/Hz; at ff from 126.5 to 60.2 ps (-79.4 dBc/Hz). The jitter row (15 ps) is not met, and
the free-running -96 dBc/Hz of architecture section 4 is 15 dB away.

What is left: at tt the other sources alone add to 27.4 ps (bias references 21.7 ps, the DAC 13.5,
the V2I 8.9, the filter resistor 3.1): hk_bias's xpb (W 1.4 / L 1) is now the largest single line
(-91.9 dBc/Hz at tt, -89.0 at ff), then hk_dac's XMD. Within the core the lines' flicker is now
spread over a dozen devices at -91 to -96 dBc/Hz each (xsa0, xna, xdpa, xmpa, xdna, the mux feet,
xma), so more area or current in any one of them buys little.

A wider loop: the same run as attempt 3 at tt with the self-test's charge-pump current raised
from 80 uA (proportional crossover Kvco Icp R / (2 pi N) near 0.58 MHz) to 138 uA (1.0 MHz) and
277 uA (2.0 MHz; TEST_LOOP's icp_a changed for the run, nothing else) gives 34.0 and 21.9 ps
(VCO devices 28.1 and 18.4 ps, bias references 14.9 and 8.9). So 15 ps at tt would take the 2 MHz
loop that the bandwidth row allows, and about 5 dB less flicker again from both the core's lines
and hk_bias's reference (xpb). At 2 MHz the loop must be checked again for its peaking and for
the proportional path's poles in the lines (na, nb, pga, pgb: tens of MHz, estimated).

The law moved up with each attempt: at tt 800 MHz now sits in band 9 near code 620 (band 10 near
559 before), at ff -40 C in band 7 near 750 (band 8 near 647); the loop bench's fit and the
calibration follow the measured law, and the loop bench needs its run again on commit 6db1c09.
