# Noise: hk_bias's reference and the VCO's lines lead the jitter budget

After the third attempt on the VCO's lines (doc/notes/noise-vco-flicker.md) and the reworked
hk_bias, the bias references were the largest source of the jitter estimate at every corner (CI
run of 960f92d: 41.2 ps of 58.3 at ff). The estimate is model/noise.py's budget, not a jitter
simulated in the time domain.

Cause: flicker of the few devices that set a current which many devices copy.
- hk_bias's xpb (one PMOS unit, w 0.7 / l 1, at ib / 16) drives x in the Vgs/R loop; every
  output is 16 units on the same gate g. The loop holds xpb's current at V_X / R_X, so xpb's own
  gate noise moves g the other way and reaches each output 16 units wide: 46 of the bias's 52 ps
  at ff. Next came R_X's thermal noise (490 kohm, 16x on the outputs), xma (its gate noise is V_X's)
  and xmc. The bias's noise reaches the VCO through ib_dac mostly (hk_dac's cells into ca and cb,
  unfiltered); ib_vco passes the core's R8 filter.
- In hk_vco_core the feet's path of line a (xmpa, w 5.1 / l 0.3, into nga's stacked diode
  xdna..xdna4) carried about a quarter of the line's current and was the core's largest line at ff;
  then line a's head path (xna, xsa0..3, xdpa, xdqa, xma, xda).

Each device's figure below is its own line of the budget integrated alone through the same
closed loop from 10 kHz to 25 MHz (the budget's per-device spectra; model/noise.py prints only the
eight largest at 1 MHz).

## Runs

Every run: `NOISE_LOCK=BAND,CODE python3 model/noise.py --self-test` under the environment of
`signoff sim` at the corner (a command bench with that line and the cells hk_bias, hk_dac, hk_v2i,
hk_vco_core, hk_lpf, hk_cp), the self-test's loop numbers (Kp 145 MHz/V, Icp 80 uA, R 5 kohm,
C2 1 pF, Kdac 0.28 MHz a LSB, k = 2/1024, sigma_theta 5 ps), so its figures are not the model
bench's, which uses the measured gains. Lock points near 800 MHz with C in 0.5 to 0.75:
tt 27 C band 9, code 640; ss 125 C band 11, code 670; ff -40 C band 7, code 750. "Before" is
commit aa5ab61 (the design of the CI run of 960f92d).

| corner | commit | f (MHz) | L(1 MHz) | jitter | VCO devices | bias refs | DAC | V2I | VCO filter R |
|---|---|---|---|---|---|---|---|---|---|
| tt | aa5ab61 | 800.6 | -77.8 | 73.9 ps | 47.1 | 52.9 | 17.1 | 11.2 | 4.2 |
| tt | 226bbbc | 798.0 | -81.9 | 43.6 ps | 31.5 | 23.2 | 15.7 | 10.4 | 3.2 |
| ss | aa5ab61 | 794.7 | -79.2 | 63.4 ps | 37.8 | 46.9 | 17.0 | 10.2 | 0.6 |
| ss | 226bbbc | 792.5 | -83.3 | 36.8 ps | 26.4 | 19.0 | 14.6 | 8.4 | 2.5 |
| ff | aa5ab61 | 790.7 | -78.1 | 71.9 ps | 45.7 | 51.9 | 15.4 | 10.0 | 6.7 |
| ff | 226bbbc | 790.3 | -81.2 | 48.7 ps | 38.2 | 23.2 | 15.2 | 9.8 | 6.4 |

The jitter row (15 ps) is not met at any corner.

## Attempts

1. hk_bias, xpb at ib / 16: xpb eight units (ib / 2) and R_X an eighth as long (l 491 to 60.55),
   xmc w 0.42 / l 1 to w 0.84 / l 2 (4x the area at the same W/L). ff: bias references 51.9 to
   24.1 ps (xpb 46.0 to 15.7, R_X 14.4 to 4.9, xmc 7.5 to 4.6); jitter 71.9 to 57.5 ps. Not
   committed alone.
2. As 1, with xma w 3 / l 0.5 to w 4.5 / l 0.75 (2.25x the area at the same W/L) and R_X at
   l 57.9, which holds every output within 0.43 % of the design before at tt, ss and ff, -40 and
   125 C (operating points of hk_bias with each output into its block's diode). Commit 1a332bc.
   xma at w 6 / l 1 moved ib 0.9 % more at ss 125 C than at tt, and was not kept. The bias
   benches: p_bias_mw 0.2908 at ff -40 C (0.2699 before), startup_us 0.743 at ss -40 C (0.753),
   bias_loop_pm_deg 82.6 to 91.3 (63.5 to 74.4), vcm_pulse_mv 9.10 at ss -40 C (9.10): every row
   met (`signoff sim signoff/haakclk.toml bias bias_loop --corner tt`, and ss, ff).
3. As 2, with hk_vco_core's xmpa, xmpb and their stacked diodes at m = 4 (the same bins, so nga and
   ngb sit where they did and the feet keep their currents). ff: xdna 16.4 to 7.7 ps, xmpa 14.7 to
   6.9; VCO devices 48.8 to 43.4 ps; jitter 53.8 ps. Not committed alone.
4. As 3, with every device of lines a and b after ca and cb at m = 2 (the copies xma, xmca, xmb,
   xmcb, the diodes xna, xnb, the segments and their switches, the PMOS diodes of pga and pgb and
   their band3 switches), so that the lines carry twice their current at the same node voltages
   (to six digits in an operating point at tt, ss and ff). Commit 226bbbc: the table's "after".
   The core draws 0.28 mW (ss), 0.37 mW (tt) and 0.52 mW (ff) more than before at band 7, code 750
   with the ring held (3 and 4 together: 0.36, 0.47, 0.66 mW). The vco bench meets its rows at tt,
   ss and ff (`signoff sim signoff/haakclk.toml vco --corner ff`): fmin 374.4 MHz at ff 125 C
   (377.9 before), fmax 1153 at ss 125 C (1151), overlap 58.7 % at ff 125 C (57.9), ref_filter
   33.35 kHz, mode_errors 0. The law moved although no DC point did: at ff -40 C, -1.5 % at
   C = 0.2 in the low bands, -0.3 % at C = 0.5 in band 8, +0.3 to +0.5 % at C = 0.8 (the lines'
   nodes are stiffer against the heads' and feet's kicks); the loop bench's fit and calibration
   read the law they meet.

Tried and not kept:
- hk_bias's PMOS unit at w 1.4 / l 2 (4x the area at the same W/L, for xpb and the outputs): the
  gate g then carries 4x the capacitance; startup_us 1.047 and 1.098 at ss -40 and 125 C (limit 1),
  bias_loop_pm_deg 49.2 at ff 125 C. At w 1 / l 1.43 (2x): startup_us 0.889 at ss -40 C, for about
  3 dB on xpb's and the outputs' lines; the start-up's margin was worth more than about 2 ps.
- Line a's and b's NMOS mirror at W/2 and L = 8 (half the gm/ID at the same area): pga moved by 4 to
  8 mV (2 to 4 % of the heads' current), differently at each corner.
- An RC filter on the outputs' gate, or on hk_dac's cell gates (whose 12,000 um2 of gate would be
  the capacitor): either needs a bypass during the bias wait and calibration (S1), hence a port on
  hk_bias or hk_dac and a change in hk_afe, the model's decks and the benches, none of them built.
  In hk_bias the filter's capacitor on g, while bypassed, would also slow the start-up as above.

## What is left

At ff after attempt 4 the largest lines are the near multiplexer halves' feet xmna.xf and
xmnb.xf (16.7 ps each: the multiplexer's own NMOS, w 10 / l 0.3), xpb (15.9), hk_dac's XMD
(11.5), xda (10.3), xna (9.8), hk_bias's xma (9.3) and xo3 (ib_dac's output, 8.8). hk_bias's power
leaves 3 % to its target, so xpb cannot take more units without power taken elsewhere; XMD is 341
units at l 18, near the longest nfet that finds an operating point at ss -40 C, and its current is
fixed by the LSB. The DAC's and the bias's common noise reaches ca and cb through hk_dac's cells unfiltered: a
filter with the sequence's bypass (a port) on hk_dac's cell gates is the next step, then the mux
feet, and the 2 MHz loop of doc/notes/noise-vco-flicker.md.

Known limit of the figures: between two runs whose cores have the same DC points the VCO's
lines move by about 10 % (ff: 45.7 and 48.8 ps for hk_bias changes alone; the filter resistor 6.7
and 3.4 ps): 13 kicks a stage sample the inverter stages' narrow impulse sensitivity at one or two
points (doc/notes/noise-isf-phases.md).

## Held out of the design for now

Attempts 1 to 4 (commits 1a332bc and 226bbbc, branch noise2) are not in the design: with them the
loop bench at tt did not lock (`signoff sim signoff/haakclk.toml loop --corner tt` on their merge
with the BBPD of doc/notes/bbpd-pfd-balance.md: residual -0.20 LSB, the ladder at level 1 until
1.267 us, early 10 of 10 in the first window, locked = 0), where the same bench without them locks
with a residual of +0.01 LSB. The VCO-only deck at the fit's code read 799.07 MHz, steady within
0.01 MHz from 0.1 us, so the VCO was settled; the open-loop check's 45 ns window (two divider
cycles) reads the lock code to about 0.15 LSB, and the noise-free deck's lock needs it within
about 0.1. The rework comes back with a warm start whose open-loop check reads the code to better
than 0.05 LSB (doc/notes/loop-settling.md).
