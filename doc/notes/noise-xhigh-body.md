# Noise: the filter resistor had no thermal noise in .noise

The first budget gave the VCO filter's 1.5 Mohm resistor (xri, R15) 0.07 ps, where the design review
expects 2.5 to 13 ps. Only the resistor's two heads (about 540 ohm each) appeared in ngspice's
noise summary.

Cause: the kit's sky130_fd_pr__res_xhigh_po draws its body as a resistor whose value is an
expression of the voltages across it (voltage coefficient and substrate term). ngspice turns such
a resistor into a behavioural element, and behavioural elements carry no noise in .noise. The same
holds for every res_xhigh_po of the deck: xri, the cascode divider xrg1/xrg2 of hk_vco_core, hk_bias's
xrd1, xrdm, xrdn, xrd2, xrz and hk_dac's xrv1..xrv5. res_high_po (hk_lpf, hk_v2i) draws its body
with a linear resistor model and is noisy as it should be.

Fix: model/noise.py adds an image for each res_xhigh_po found in the netlist under test: a linear
resistor of the body's value (measured at 1 uA on a copy of the same W and L, at the corner and
temperature), held at 0 V by a source, whose short-circuit noise current (4kT/R) a unit CCCS copies
across the real resistor. The image is noiseless at DC and carries exactly the body's thermal noise.
With it the filter resistor's line reads 3.1 ps at tt (loop numbers of architecture section 3,
band 10, code 559), inside the review's 2.5 to 4.9 ps for loop natural frequencies of 0.8 to
0.5 MHz.

Run: `python3 model/noise.py --self-test` under the environment of
`signoff sim signoff/haakclk.toml vco --corner tt` (SIGNOFF_HEADER, SIGNOFF_NETLIST with every leaf).
