Design review table
===================

One row for each fault found by the design reviews of the plan and of the first transistor loop
(R1 to R27), and for each case of the second review of the plan (S1 to S4). A figure names its run:
the bench, the corner, and the commit that the clean-clone CI ran. ``signoff/pending`` lists every
item not met yet; the rows of ``signoff/haakclk.toml`` named below are the gates.

Severity: *high*, the loop fails to lock or a row of the specification is missed; *medium*, a
figure or a margin moves and a gate would not see it; *low*, cost or record only.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 20 16 10

   * - 
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - figure
     - status
   * - R1
     - the transistor loop run overruns its time (35 to 50 minutes a corner from reset)
     - medium
     - the loop bench starts from the fit's lock at its corner through the override registers
       and runs at most 2 µs; the start from reset runs on the model
     - loop bench time a corner, printed by ``make test`` (tools/bench_times.py)
     - tt 12.5 min and ff 24.8 min on the two runs, ss 27.2 min on the single run (CI run of b9969cd); the two runs at every corner: 15.6 (tt), 15.2 (ss) and 15.2 (ff) min in the clean-clone CI run of 5bd1492, 27.2, 26.0 and 29.5 min with the three at once beside a model run (loop bench, commit d80962d)
     - fixed; the margin to 30 minutes thin (pending loop-run-time)
   * - R2
     - prop_en drove nothing, so band search ran with the proportional loop closed
     - high
     - hk_pfd's en: low holds both flip-flops in reset and R returns vp to vcm; calibration runs
       with prop_en low (hk_seq)
     - pfd bench, row r2_en_low; the model's lock from reset (band search with prop_en low)
     - en_low_pulses = 0 at tt, ss, ff (CI run of d9b9114)
     - fixed
   * - R3
     - the lock detector could not see a frequency error, and loss of lock tripped on the bench's
       own phase step
     - high
     - lock needs the fb count within 1 of the reference count in every window; loss is a count
       error of 2 or more, a railed DAC, or the ladder's top level for 256 cycles; an fb-clocked
       watchdog clears lock when ref stops; a new N restarts calibration
     - logic bench (tb_hk_pll: relock after an N change, reference stop and return, 100 ps step);
       the loop bench prints lol through its 100 ps step
     - logic bench: relock after N 16 → 12, lock cleared within 24 fb edges of a stopped reference, lol 0 through the 100 ps step (tb_hk_pll, logic commit be8a40e); loop bench: lol 0 through the step at tt and ss
     - fixed in the logic; the inverted-BBPD case is seen only by phase_error (pending lock-detector-inverted-bbpd)
   * - R4
     - pull-in range smaller than the error that band search leaves (no lock at ff, N = 10)
     - high
     - a counter search of the DAC's 4 MSBs after the band search, then the acquisition ladder
     - model bench: lock from reset at every corner, N = 10 and 16, residual after each search
       step printed; rows lock_time, model_lock_resid_neg, model_lock_resid_pos
     - logic bench: lock from reset at N = 10 and 16, as calibrated and at ±76 LSB, 20 to 26 µs from enable (behavioural front end, tt table); model: calibration picks the right band at tt and ff, no lock flag within 40 µs (model commit 0827ea2)
     - open (pending lock_time, r18_lock_m76, r18_lock_p76, lock-detector-runs)
   * - R5
     - range targets at the wrong temperature ends; drift after lock uses up the DAC's range
     - high
     - range targets at each corner at both temperature ends; the stage bias mixes PTAT and CTAT
     - vco bench at −40 and 125 °C (rows range_low, range_high, band_overlap); the model's
       temperature ramp after lock
     - range_low worst 377.9 MHz at ff 125 °C, range_high worst 1151 MHz at ss 125 °C, band_overlap worst 57.92 % (CI run of 960f92d); the ramp: temp_ramp_lock 0 at ss and ff, no lock flag (CI run of 960f92d)
     - range met; the ramp open (pending r5_temp_ramp)
   * - R6
     - the duty corrector's 6 bits fall short at 500 MHz and at ff
     - high
     - an 8-bit code, 2 coarse and 6 fine bits
     - dca bench, rows r6_dca_range_lo, r6_dca_range_hi, r6_dca_step; the duty rows come with
       the dcc bench
     - range 332.7 / 337.5 ps (≥ 300) at ff, step 4.9 ps (≤ 6) at ss (CI run of d9b9114)
     - fixed in hk_dca; duty rows pending (dcc bench)
   * - R7
     - the bang-bang gain was half its true value, and damping moved with the corner
     - high
     - K_bb = √(2/π)/σ_θ; ω_c a current ratio times a resistor ratio; bandwidth and peaking
       measured on the behavioural loop with H(s) as the check
     - model bench: jitter transfer against H(s), every corner, N = 10 and 16
     - measured points within 1 to 1.5 dB of H(s) with the measured gains up to 3 MHz at tt (model commit 0827ea2); bandwidth at every corner and N in the CI run of 960f92d: 0.400 to 1.169 MHz at C = 0.5
     - built; bandwidth open (pending bandwidth)
   * - R8
     - the jitter budget left out the bias references and underpriced the VCO
     - high
     - the references into the stage bias are low-passed inside hk_vco_core (corner ≤ 50 kHz);
       each reference and control-path block is a line of the noise budget
     - vco bench row r8_ref_filter; the model's noise budget by source and its plot
     - filter corner worst 40.91 kHz (≤ 50) at ff 125 °C (CI run of d9b9114); jitter estimate 48.4 ps at ss, 58.3 ps at ff (CI run of 960f92d), from 109 ps at tt before three attempts on the VCO's bias lines
     - corner met; jitter open (pending jitter)
   * - R9
     - CI time (220 core-minutes)
     - low
     - a runs-by-minutes plan; per-run limits; the tuning-law row shares the range rows'
       temperatures
     - the CI log's time per bench and in all
     - CI 42 min on 8 cores, 162.9 core-minutes of command benches (CI run of 960f92d)
     - met (≤ 45 min); over the 40 minutes issue 6 asks, and the model's runs pass the plan's 4 minutes (pending model-run-time)
   * - R10
     - fractional-N cannot reuse the integral path as planned
     - low
     - later work (a DTC on fb, a modulator clocked by fb, a wider divider); now the counters
       latch p and s at ld
     - divider bench, row r10_divider
     - div_count_errors = 0 at tt, ss, ff (CI run of d9b9114)
     - latching fixed; fractional-N pending (later work)
   * - R11
     - the multiplexer's law has a knee at C = 0.5, so the loop gain moves 3 to 6× with the
       lock point
     - high
     - calibration places the lock code in C 0.5 to 0.75 (the highest band reading below the
       target at D = 512), where d ln f/dC stays within about 2×; bandwidth and peaking held at
       both ends of that window
     - model bench rows r11_bw_c50, r11_bw_c75, r11_peaking_c50, r11_peaking_c75; the vco
       bench's slopes
     - bandwidth at C = 0.5 / 0.75, N = 16: tt 0.618 / 1.031 MHz, ss 0.476 / 1.102, ff 0.458 / 1.03; N = 10: tt 0.494 / 1.242, ss 0.706 / 1.134, ff 0.509 / 1.42; peaking at C = 0.5: ss 3.28 dB (N = 16), 7.85 dB (N = 10, the transfer deck's misreading there) (CI run of b9969cd); I_cp at 100 uA (attempt 4) lifts the low end and puts ss N = 10's high end at 2.2 MHz (doc/notes/model-bandwidth-c50.md)
     - open at the low-gain end after four attempts (pending r11_bw_c50, bandwidth, r11_peaking_c50)
   * - R12
     - the loop bench's locked window was still the warm start: an inverted early or a dead DAC
       would read locked = 1
     - high
     - the acquisition and tracking ladder; lock needs both BBPD signs in every window and the
       ladder at its bottom level; the window begins after the ladder has settled
     - loop bench at tt, ss, ff (both signs counted per window); the logic fault that inverts the
       BBPD's sign
     - locked = 1 at tt (two runs, early 3 and late 7), ss (single run, windows early 7 / 3, 8 / 2, 9 / 1, the ladder last above its bottom at 0.85 µs) and ff (two runs, early 5 and late 5) (CI run of b9969cd); the loop had settled 0.3 to 0.5 LSB off its open-loop code because the BBPD's zero stood 18 to 35 ps from the pump's balance (hk_bbpd read ref's and fb's slews unlike hk_pfd), now within 7 ps (doc/notes/bbpd-pfd-balance.md); the logic fault tests/faults/logic-bbpd-sign.patch is caught by the logic bench (18 failures)
     - fixed in the bench's rule; on the two runs at every corner (commit d80962d) only ss locks (early 9, late 1): at tt and ff every decision of the window is early, fb 24 to 34 ps before ref (pending haakclk:spec:lock)
   * - R13
     - at ss the locked loop drifts faster than the tracking gear follows
     - medium
     - the filter's bypass closed for the run's first 100 ns, the open-loop check after the control
       nodes have settled; the tracking ladder follows what remains
     - loop bench: the open-loop drift per µs with and without the bypass
     - ss: +0.0089 MHz/µs with the bypass, +0.0101 without (CI run of b9969cd); −0.0116 and −0.0002 MHz/µs, the pair side by side (loop bench at ss, commit d80962d); the VCO's rise after the boot came from the bridges' unknown level at the operating point, now driven from t = 0
     - fixed
   * - R14
     - early sampled on the rising edge on which the BBPD decides again (a hold race)
     - medium
     - early sampled on ref's falling edge, 10 ns after the decision
     - logic bench; the flow's hold slack on that path (flow bench, later issue)
     - logic bench (early sampled on ref's falling edge); the flow's hold slack comes with the flow
     - fixed in the logic; hold slack pending (hold_slack)
   * - R15
     - the VCO filter's resistor is missing from the noise budget
     - medium
     - a line of its own in the noise budget
     - model bench: the noise budget's table by source
     - its own line: 1.9 ps at ss, 4.4 ps at ff (CI run of 960f92d); the kit's res_xhigh_po body is noiseless in .noise, so every such resistor gets its thermal noise through an image (doc/notes/noise-xhigh-body.md)
     - fixed
   * - R16
     - the loop bench at ff runs past its time, so lock, phase_error and spur have no ff figure
     - high
     - a loop that settles within about 1 µs allows a shorter run; where a corner still needs over
       30 minutes, the specification's two runs serve in its place
     - loop bench times in the CI log; the ff figures of lock, phase_error and spur
     - the specification's two runs at every corner (benches/loop_bench.py: a settling run of the behavioural loop, then the locked window and the step as two transistor decks side by side, started in lock from one deck with the open-loop check): figures at tt, ss and ff; 27.2, 26.0 and 29.5 min with the three corners at once (loop bench, commit d80962d; doc/notes/loop-two-run.md); ff's decks halved by loading the dummy outputs (doc/notes/loop-ff-newton.md)
     - fixed: every corner has its figures; the runs' margin to 30 minutes is thin (pending loop-run-time)
   * - R17
     - a loop-gain trim from two fb counts cannot resolve the slope
     - medium
     - the trim is dropped; calibration places the lock in C 0.5 to 0.75
     - as R11
     - calibration places the lock in C 0.5 to 0.75 (hk_cal; the loop bench's fit takes the same band)
     - trim dropped; bandwidth at the window's low end open
   * - R18
     - the acquisition ladder reached about 7 LSB where calibration leaves up to 76
     - high
     - acquisition starts as a ramp of 1 LSB a cycle with P = 2 LSB, halving both at each reversal
     - model bench: lock from reset with residuals of −76 and +76 LSB; row lock_time; logic bench
     - logic bench: ±76 LSB residuals lock (behavioural front end); model (CI run of b9969cd): lock from reset 19.3 to 24.4 µs at every corner and N (lock_time met); the ±76 LSB hand-overs lock within 12 µs at ss and ff, N = 16 (both signs) and ss, N = 10 (−76), not at tt nor ff, N = 10: hk_lock's windows pass in about 60 % of tries on the noisy loop
     - ladder fixed; lock within 12 µs of the worst residuals open at tt (pending r18_lock_m76, r18_lock_p76)
   * - R19
     - a supply step of 2 mV declared loss of lock
     - high
     - the tracking ladder rises to (2, 1/4); loss of lock is a count error, a railed DAC, or the
       ladder's top level held 256 cycles
     - logic bench: a ±5 % supply step after lock, lol stays 0
     - logic bench: supply step ±5 % after lock, code −92 / +94 LSB, lock held, lol 0 (be8a40e)
     - fixed in the logic
   * - R20
     - a 6 µs transistor loop run does not fit
     - medium
     - runs of at most 2 µs; the warm start presets the accumulator's fraction
     - loop bench times in the CI log, ≤ 30 minutes a corner
     - decks of 0.37 to 0.41 µs at every corner; residual +0.052 LSB (tt), −0.056 (ss), −0.008 (ff) (loop bench, commit d80962d; doc/notes/loop-two-run.md)
     - fixed for the residual; lock within the decks still open at tt and ff (pending haakclk:spec:lock)
   * - R21
     - the transistor loop never shows its integral path settle: fb 24 to 38 ps before ref with one BBPD sign over 18-cycle decks at every corner
     - high
     - the preset from the DAC's own step, then two closed-loop passes of 34 cycles (from the check's code and half an LSB above) whose secant meets the detectors' shared zero at the lock code; ref and fb through alike edges to both detectors; the offset judged against the shared zero; a locked window of 40 cycles or more with both signs; the tracking ladder leaves its bottom after 64 equal decisions (32 above), since the settled loop holds one sign for 15 to 30 cycles; a pull-in run started half an LSB off
     - loop bench at every corner: both signs over the window, the secant and its correction; pullin bench (``make pull-in``, outside CI, doc/notes/loop-verilator.md): the pull-in run's code and offset per cycle
     - drawn core: tt and ss locked with the first pass on vp (commit f4bd221: early 17 / late 23, +1.0 ps; 37 / 3, −1.3 ps), ff not (late 40, +19.9 ps: the vp estimate missed by 0.45 LSB); with the secant ff locked (commit 9fdd650, `signoff sim signoff/haakclk.toml loop --corner ff`: early 23 / late 17, +2.1 ps from the zero −8.5 ps, step_match 19.3 %); the pull-in's code moved the right way at every corner (−0.61, −0.37 LSB at tt, ss; ff started at the lock code). In the clean-clone CI run of db4771f: tt locked (6 / 34, +5.1 ps), ss locked (29 / 11, +0.8 ps), ff locked (23 / 17, +2.1 ps), step_match 8.9 / 17.2 / 19.3 %, pull-in right at every corner (−0.16, −0.67, −0.70 LSB, back at cycles 88 to 92) (doc/notes/loop-drawn-core.md, rtl-ladder-bottom.md). With hk_dac's and hk_v2i's reference filters (R24) and the step deck started from the secant's lock code as the locked deck (doc/notes/loop-step-from-lock.md; at ff the step had begun 0.69 LSB off lock, step_match 22.81 %): tt, ss, ff locked, step_match 10.05 / 15.97 / 10.52 %, the pull-in back at cycles 94, 91, 99 (`signoff sim signoff/haakclk.toml loop --corner C`, commit d08c35f)
     - fixed on the drawn core; the 45-minute CI open (pending ci-time: 94 minutes in the clean-clone CI run of 03fd538)
   * - R22
     - the lock rule's run limit fails a healthy loop: about 60 % of windows pass on the model's
       loop, whose decisions stay correlated some 12 cycles
     - high
     - no run limit; lock is the count, the ladder at its bottom, each sign at least 4 times in each
       of 4 windows of 32, and the rail margin (each sign 4 times bounds a run to 28)
     - logic bench (tb_hk_lock: correlated runs of 12 to 20 lock, a slewing loop never does, the
       count, ladder and rail tests refuse); model: r18_lock_m76, r18_lock_p76, lock_time at every
       corner, N = 10 and 16
     - logic bench: 35 checks, 0 failures (9236f91); model (a140107, one run at a time): ±76 LSB lock at 8.87 µs (tt, N = 10), 11.43 (tt, 16), 6.30 (ss, 10), 9.50 / 8.87 (ss, 16), 8.87 (ff, 16), none within 12 µs at ff, N = 10; lock from reset 17.97 to 23.73 µs; ss, N = 16 now holds lock through the temperature ramp (doc/notes/rtl-lock-run-limit.md)
     - fixed in the logic: with the tracking ladder leaving its bottom after 64 equal decisions (doc/notes/rtl-ladder-bottom.md) the model locks from ±76 LSB at every corner and N (commit 415ecc6, `signoff sim signoff/haakclk.toml model --corner tt,ss,ff`: 8.87 to 11.43 µs) and from reset in 17.97 to 22.45 µs
   * - R23
     - the loop gain spreads 3.6× over corners, N and the lock window's ends, and the loop is too narrow for the noise
     - high
     - the pump's current and the integral step trimmed from the calibrated code's place on the law; bandwidth 1.2 to 1.6 MHz
     - model bandwidth and peaking at both window ends, every corner, N = 10 and 16, with the trim printed
     - not built
     - open: the noise issue, after the flow and datasheet
   * - R24
     - the jitter is the design's: hk_bias's flicker reaches ca and cb through unfiltered references, and the VCO's control lines add 10 to 15 ps each
     - high
     - RC filters on hk_dac's and hk_v2i's references, quieter control lines, the loop twice as wide
     - the noise budget's table by source at every corner; ref bench rows r24_ref_filter (the filters'
       corner, bypass open) and r24_ref_kick (the step that opening the bypass leaves)
     - the filters built (doc/notes/ref-filters.md): hk_dac 0.44 Mohm into its cells' 53 pF of gate,
       hk_v2i 2.95 Mohm into 7.2 pF of MIM, each bypassed on vco_byp through calibration; corner 5.2
       to 8.7 kHz, kick at most 114 uV, bypassed corner at least 3.1 MHz over tt, ss, ff at -40 and
       125 °C (ref bench, commit 8c93226). Budget at N = 16 (model bench, commit 8bf2adc at tt,
       f7bb4b3 at ss and ff, against 01a5f6d): tt 27.68 ps against 50.36, ss 16.72 against 25.56,
       ff 48.00 against 62.97; bias references 4.63, 1.84 and 10.78 ps against 41.54, 18.39 and
       43.48; the VCO's devices (24.85, 15.34, 44.13 ps) now lead. The loop at tt on 8c93226: locked,
       phase error 4.13 ps, the pull-in within 10 ps of the zero at cycle 94 (loop bench). The
       budget's own part: K_bb from the budget's own phase error at the BBPD and the MASH 1-1 line
       (doc/notes/noise-kbb-budget.md)
     - filters built; open: the control lines and the wider loop (the noise issue)
   * - R25
     - lock is lost as the die heats after lock (ss and ff, N = 16)
     - high
     - the ring's temperature coefficient at fixed band and code within 0.1 %/K, or a band step that keeps the frequency
     - the model's temperature ramp at every corner (r5_temp_ramp)
     - not built
     - open: the noise issue
   * - R26
     - the transient decks use the slower matrix solver
     - low
     - KLU in every transient deck, all switched together; never in .noise
     - bench times in the CI log
     - KLU in every transient deck (3f0e672), the .noise deck at klu=0; a tt open-loop deck with Sparse against KLU: fb's and the tap's edges within 2.2 ps, f within 0.0025 % (branch loop); pfd, dac, bbpd and divider benches pass at tt with it; the bias bench's start-up diverged under KLU at three of its six corners (clean-clone CI run of 4ce96a1) and stays on Sparse (doc/notes/bias-klu.md)
     - fixed, but for the bias bench
   * - R27
     - the model's bandwidth and peaking at C = 0.5 read the measurement's noise, not the loop
     - medium
     - each transfer point a lock-in projection of the output's delay onto its tone over the 4 µs window: every tone (0.25 to 3 MHz) in three runs of one seed, its phase a third of a turn on from run to run, sized from the no-tone run's σ_θ to add 5 % to it; each point printed with H(s), the difference and its noise; a point more than 1.5 dB off, a pooled σ_θ over +10 % or a fit on its grid's edge prints the end's figures as failed; the same four runs a window end as before (doc/notes/model-transfer-lockin.md)
     - model bench: per point, measured and H(s) with their difference and noise (``signoff sim signoff/haakclk.toml model --corner C --at ndiv=N``)
     - commit 5e82daf: ss, N = 10, C = 0.75 every point within 1.04 dB, 1.236 MHz and 0.45 dB (H(s) 1.266, 0.48); C = 0.5 five points fail, the lock on the model law's breakpoint at D = 512 (2.5 and 3 MHz read H(s) of the slope over it); tt, N = 16: the 0.25 MHz point 1.7 and 1.6 dB under H(s) at both ends, the rest within 0.96 dB (0.598 / 0.793 MHz, H(s) 0.664 / 0.890); ff, N = 16: C = 0.5 the 0.25 MHz point 3.3 dB under, C = 0.75 noise ±1.5 to ±5.5 dB, eight points off; no fit on its edge
     - built; the transfer's rows stay pending: the low end reads less peaking than H(s) (at tt, C = 0.75 the mean offset on the BBPD moves 26 ps through the window), C = 0.5 sits on the law's breakpoint
   * - S1
     - band search counts before the VCO's bias filter has settled
     - high
     - hk_seq closes the filter's bypass (hk_vco_core's port byp) from bias enable until
       calibration ends; the model carries the filter and its settling
     - logic bench (vco_byp through the sequence); the model's lock from reset
     - logic bench: vco_byp high from bias enable to the end of calibration; model: the filter's settling measured and carried
     - fixed
   * - S2
     - a small supply step read as loss of lock
     - high
     - as R19
     - as R19
     - as R19
     - fixed in the logic
   * - S3
     - the coupled rings have a second oscillation order with reversed tuning
     - high
     - keepers on the multiplexers' outputs make the unwanted order decay
     - vco bench: bands 0, 8, 15 at codes 0, 512, 1023 started in the unwanted order; row
       s3_vco_mode
     - mode_errors = 0 at tt, ss, ff, −40 and 125 °C (CI run of d9b9114)
     - fixed
   * - S4
     - calibration can leave three times the budgeted error, where the BBPD's sign is wrong
     - high
     - half an MSB step added after the search; lock tested from the worst residual of each sign
     - as R4 and R18
     - logic bench: the worst residual of each sign locks; model: as R18
     - open at tt (as R18)
