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

Fix (for hk_vco_core; not made here): larger gate area in lines a and b, above all the diodes
xdna, xdnb, xdni (L = 0.3 today) and the copies xmpa, xmpb, xdpa, xdpb, at the same W/L: flicker
current noise falls with W L, so 16x the area is about 12 dB; fewer current-gain steps between
ca/cb and the heads. Filtering lines a and b is limited because they carry the proportional
path's control (f_c about 0.6 to 0.85 MHz): a pole above about 10 MHz leaves 1 MHz untouched. The
bias references (hk_bias's xpb, W 1.4 / L 1, leads with -90.5 dBc/Hz) and hk_dac's reference diode
XMD come next. A wider loop also cuts the VCO's share, as 1/f_c squared for the 1/f^3 part.

Attempts at the jitter row: none on the circuits yet (the budget is new); the figures above are the
first estimate at each corner.
