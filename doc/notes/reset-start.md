# reset-start: the start from reset on transistors at tt

The datasheet's lock transient (architecture section 7): the loop bench's whole deck, hk_ctrl in
d_cosim, from reset. rst_n rises at 40 ns; the co-simulation then makes the SoC's two APB writes on
clk_ref (NDIV 16, CTRL 0x0F: the reset value with enable set), with no override and GEAR at its reset
value; bias_en and vco_byp are the logic's. benches/reset_start.py writes the deck through
loop_decks.loop_deck(from_reset=...), with the loop deck's solver options, and halts it every 0.5 us
to print its progress and every 2 us to write its waves, so that a run cut short still leaves them.

## Run

    make reset-start
    (signoff sim signoff/haakclk.toml reset --corner tt --at ndiv=16 --out build/reset, then
     tools/plot_reset.py)

at commit 294bdd7, started 04:09 UTC on 2026-12-24, one ngspice thread beside the other workers' runs
(load average 4 to 14 on 8 cores). The figures below are `python3 benches/reset_start.py --judge
build/reset/spec/reset/tt_ndiv_16.0` on the waves the run had written, at the commit that adds this
note; times are after rst_n's rise.

Speed: 2 us of the deck in 13 minutes while the VCO ran below 500 MHz, then 18 to 21 minutes for
each 2 us at 750 to 840 MHz, about 10 minutes a simulated microsecond.

## Sequence

| step | from (us) | band | D | N f_fb (MHz) |
|---|---|---|---|---|
| bias_en, vco_byp: the bias wait | 0.1225 | 8 | 512 | no fb edge before 0.73 us |
| band trial 1 | 1.42 | 8 | 512 | 508 (settled, at 2.8 us) |
| band trial 2 | 2.863 | 12 | 512 | 749.3 |
| band trial 3 | 4.303 | 14 | 512 | 838.9 |
| band trial 4 | 5.743 | 13 | 512 | 796.1 |
| DAC trial 1 | 7.183 | 12 | 512 | 749.4 |
| DAC trial 2 | 8.643 | 12 | 768 | 824.7 |
| DAC trial 3 | 10.08 | 12 | 640 | 783.6 |
| DAC trial 4 | 11.52 | 12 | 704 | 803.0 |
| loop closed: prop_en, vco_byp low, ladder at 7 | 12.96 | 12 | 672 = 64 x 10 + 32 | |

Each trial lasts 72 cycles (1.44 us), as doc/interfaces.md gives; the first band trial's start is
read from that length (its band and code are the reset's, as in the bias wait).

## Result: the run did not reach lock inside the session

The run was still going when the session's report was due; its last written waves end at 20.0 us
(07:17 UTC, 3 h 7 min after the start). Lock had not risen by then, and the figures lock_time_us,
band, lock_code, phase_error_ps and power_mw at lock are not given. What the waves to 20 us show:

| after rst_n (us) | ladder level | mean D | mean fb - ref (ps) |
|---|---|---|---|
| 12.96 | 7 (the 32-cycle hold) | 672 | loop closed |
| 13.46 | 7 | 672 | 3348 |
| 13.96 | 7 | 685.1 | 1823 |
| 14.46 | 6 to 7 | 702.3 | -250 |
| 14.96 | 5 to 6 | 691.5 | -8 |
| 15.46 | 4 to 5 | 695.6 | -48 |
| 15.96 | 3 | 694.4 | 9 |
| 16.46 | 1 to 2 | 694.4 | -13 |
| 16.96 | 0 to 1 | 694.5 | -13 |
| 17.96 | 0 | 694.4 | -11 |

From 16.76 to 19.96 us the ladder stayed at level 0, D between 693 and 696, lol low.

(means over the 0.25 us before each time). The ladder reached each level first at 12.98 (7), 14.28,
14.84, 15.28, 15.68, 16.04, 16.38 and 16.72 us (0, tracking: t_tracking_us = 16.72). From there the
detector needs 4 windows of 32 cycles with the ladder at the bottom, 2.56 us and up to one window's
alignment, so lock could rise at 19.3 to 19.9 us at the earliest; it had not by 19.96 us.
The deck saves no early, so these waves cannot say which of the detector's conditions (R12: each
BBPD sign 4 times a window) held lock back; the rest of the run, or a rerun that saves early, will. The first fb edge after closing was
7.9 ns late; the proportional path and the acquisition ramp pulled it within 0.5 ns by 14.5 us.

doc/plots/lock_transient.png is drawn from these waves (to 20 us) and says so in its caption:

    python3 benches/reset_start.py --judge build/reset/spec/reset/tt_ndiv_16.0
    python3 tools/plot_reset.py build/reset/spec/reset/tt_ndiv_16.0 doc/plots/lock_transient.png \
      "run to 20 us: make reset-start = signoff sim signoff/haakclk.toml reset --corner tt --at ndiv=16, commit 294bdd7, 2026-12-24"

## Findings

- The search kept band 12, not band 13: band 13 at D = 512 ran at 796.1 MHz, 0.5 % below N f_ref,
  which is 63.7 fb edges in 64 cycles; the count read 64, not below the target, as it does for about
  7 in 10 phases of fb against ref. The loop then closes in band 12, whose D = 512 runs at 749 MHz,
  and its lock code lies near D = 700 instead of just above mid-scale. This is the count's
  quantisation of plus or minus one edge, not a failure, but a band whose D = 512 lies within
  1/64 of N f_ref is kept or passed by chance.
- The VCO started slowly. fb's first edge came 0.73 us after rst_n's rise; N f_fb stayed near
  108 MHz until 1.43 us, then rose with a time constant of about 150 ns to 508 MHz at 2.8 us, while
  hk_bias's vcm had settled by 0.86 us and the supply current rose from 1.27 to 2.1 mA between 1.41
  and 1.96 us. The first band trial therefore counted during the rise (its decision, below the
  target, was the one the settled 508 MHz gives). The rise starts at the end of the bias wait, at
  the band search's first ref edge; the deck saves no VCO node, so the run does not show its cause.
  A run that saves hk_vco_core's filtered bias, ca, cb and the ring's nodes over the first 3 us would.

## Failures of the bench

- The trial deck (HK_RESET_STOP_US=1) stopped at `import cosim`: model/cosim is put on the path by
  loop_decks, which the driver imported after it. Fix: the driver takes cosim from loop_decks.
- The first reading of the calibration listed bands 9 and 10 between 8 and 12: the deck's band node
  is a B-source sum of the four band bits, which change a few picoseconds apart. Fix: the steps are
  read at each ref edge plus 9 ns, as the logic holds them.

## The run's end

The run was stopped at about 07:31 UTC, at some 20.6 us of the deck, to free a core for the
clean-clone CI run of db4771f. Its last progress lines (build/reset/spec/reset/tt_ndiv_16.0/reset.log,
printed every 0.5 us of the deck) read lock 0 at 20.0 us and lock high at 20.5 us, band 12, code 694,
level 0: lock rose between 19.96 and 20.46 us after rst_n's rise, within the specification's 40 us.
The waves were last written at 20 us, so the plot ends just before it, and the exact time and the
figures at lock (phase error, power) were not taken.
