# loop: closing on behavioural blocks, then swapping each for its transistors

The loop bench (`benches/pll.py loop`, development option `--behav LEAF,...`) first closed on the
behavioural blocks of `model/behav.spice` with hk_ctrl in d_cosim, then took the transistor leaves one
group at a time, keeping lock. Each line: what ran on transistors, the result at tt, N = 16, the run.
Runs are scratch runs (not kept), made with benches/pll.py at the commit of the same day.

| step | transistor leaves | locked | phase error | spur | note |
|---|---|---|---|---|---|
| 0 | none (all hkb_) | 0 | 440 ps | -34 dBc | first closure: the integral path in tracking gear could not remove the warm start's error; see loop-warm-start.md |
| 1 | none (all hkb_) | 1 | 35 ps | -56 dBc | after the phase-aligned start and the acquisition schedule (scratch b1) |
| 2 | hk_pfd, hk_cp, hk_lpf, hk_v2i | 1 | 62 ps | -50 dBc | scratch b2; 243 s for 5 us against 44 s behavioural |
| 3 | every leaf (hk_dca's linear switched capacitors, the VCO's second round) | 0 | 3490 ps | -20.2 dBc | scratch locktyp6: the fit's code missed the deck's by about 45 codes; see loop-fit-numerics.md |
| 4 | every leaf, fit at the loop's step ceiling, open-loop check | 0 | 553 ps | -38.9 dBc | wt_tt (tt): offset within 1 ns, but it drifted 162 ps over the window; see loop-vco-bias-drift.md |
| 5 | every leaf, rshunt and the output buffer's start state | 0 | 258 ps | — | wt_tt2 (tt): drift 424 ps; ss with rshunt alone locked (57 ps, -42.7 dBc, wt_ss); see loop-operating-point.md |
| 6 | every leaf; bypass off, open-loop window 120 to 200 ns | 0 | 75 ps | -48.1 dBc | wt_tt (tt): offset still settling from the start (drift 59 ps); ss 47 ps, drift 61 ps; see loop-warm-start.md |
| 7 | every leaf; the loop closed at 150 ns | 1 | 58.7 ps | -51.5 dBc | wt_tt (tt), drift 1.4 ps, 18.0 min; ss locked, 119.8 ps (over its limit), -49.4 dBc; ff past 23 min (loop-ff-run-time.md) |
