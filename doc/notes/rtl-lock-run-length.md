# Runs of 16 equal decisions on a settled, noisy loop

**Failure.** tb_hk_pll, the reference stopping and returning: after the relock the loop settled in
about 350 cycles, but lock did not rise within 3200 cycles.

**Cause.** The front-end model carries 0.5 ps rms of white jitter a VCO half period (about 0.7 ps a
period: L(1 MHz) = −96 dBc/Hz at 800 MHz). In closed loop the phase error is that jitter high-passed by
the proportional path, whose time constant is about 13 reference cycles, so the BBPD's signs come
correlated over some 13 cycles; with the run counted across window boundaries about 40 % of windows
held a run of 16, and four good windows in a row are rare.

**Fix.** Runs are counted within a window (architecture section 6: "in each of 4 windows ... no run of
equal decisions reaches 16"). The case then locks; the six lock-from-reset cases lock 352 to 640 cycles
after calibration (`python3 rtl/tests/run.py`). The rule stays marginal against a noisier VCO: a window
fails when the loop's own noise holds one sign for 16 cycles, which needs no fault.

The limit itself was dropped later (the design review, R22): doc/notes/rtl-lock-run-limit.md.
