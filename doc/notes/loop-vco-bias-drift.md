# loop: the VCO's frequency drifted by 2 % in the loop deck

- Seen: `make lock-typ` at tt (2026-12-22) gave locked = 0 with a phase error of 2736 ps: the fit had
  chosen band 10 and code 583 from short runs, but in the loop the VCO ran slow and the integral
  path in tracking gear could not follow. A VCO-only deck at band 10, code 583 with the real
  hk_bias (scratch vlong.sp) ran at 810 MHz at first and 790 MHz after 1.5 us; the R8-filtered
  node `nif` of hk_vco_core fell from its operating point, 0.7806 V, by 5.4 mV every 0.4 us, while
  ib_vco on the other side of the 1.5 Mohm filter resistor stayed at 0.7806 V (scratch ib.sp).
- Cause: the simulator, not the circuit. `nif` reaches only gates and a MOS capacitor through
  1.5 Mohm; with ngspice's device bypass (`.options bypass=1`) the charge of the bypassed devices'
  capacitances is not conserved from step to step, and the small error at every step integrates on
  this node. The same deck with bypass=0 held `nif` at 0.78065 V to 1 mV over 0.4 us (scratch a.sp);
  with bypass on and reltol 2e-4 it moved by +4 mV instead, and with gear integration by +77 mV.
  A real node holds its charge: no DC path is drawn from it.
- First fix, not kept: the loop bench's decks with bypass=0. `nif` held, but the 0.4 us VCO-only
  deck took 57 s against 43 s, and `make lock-typ` ran past its 23 minutes (2026-12-22, 07:10).
- Fix: the filter capacitor is a MIM capacitor (cap_mim_m3_1, 41 x 41 um, 3.4 pF: the same corner)
  in place of the W = L = 20 MOS gate. A linear capacitor's charge is kept whatever the bypass; only
  the band mirrors' small gates (7 um2 against 400) still touch the node. With bypass on, `nif` moved
  by 0.24 mV in 0.4 us (scratch m.sp, 43 s), against 5.4 mV with the MOS gate. The MIM sits
  over the core's devices, so it costs no active area. The loop decks keep bypass on.

## Second round: the MIM capacitor was not enough in the whole deck

- Seen: with the MIM capacitor and bypass on, `signoff sim signoff/haakclk.toml loop --corner tt`
  (2026-12-22, runs wt_tt and wt_tt2) gave locked = 0 twice: the fb count matched and the offset
  stayed within 1 ns, but it drifted by 162 ps and then 424 ps over the 0.6 us locked window. A rerun
  of the first deck that also saved the bias nodes (dbg_loop) showed `nif` falling steadily by about
  0.9 mV a microsecond (0.78079 V to 0.77899 V over 2.1 us) while ib_vco stayed at 0.78065 V: about
  4 nA leaves a node that has no DC path but gates, and the proportional path took it up as a slow
  frequency ramp (vp - vcm from -13 mV to +4.5 mV).
- Cause: still the simulator. The VCO-only deck at tt, band 10, code 547, over 1 us (scratch
  scr_nif): bypass on, `nif` fell 0.10 mV; bypass on with vntol 1e-7, it rose 0.73 mV; bypass off,
  it moved 0.7 uV. The whole deck, with hundreds of switching devices around, drifts faster.
- Fix: bypass off in every deck of the loop bench (the fit, the open-loop check and the loop), so
  that the three see the same numerics: bypass alone moved the ring's frequency by 0.6 % (746.2
  against 750.9 MHz on 60 to 140 ns of the whole deck, scratch scr_bp), and costs about 25 % of
  the run (53 s against 43 s for 140 ns). The bench's run time stays within R1's 23 minutes a corner
  (the times are in the CI log).

## Third round: the bias filter's bypass (R13)

- hk_vco_core has a port byp: an NMOS switch (W 0.42, L 0.15) across the 1.5 Mohm filter resistor,
  closed by the sequencer from bias enable until calibration ends. The loop decks close it for the
  first 100 ns, as calibration leaves it.
- The drift run of the loop bench (at ss: the VCO with its bias, DAC and V-to-I, open loop at the
  lock code, 1 us, f in windows of 100 ns; `signoff sim signoff/haakclk.toml loop --corner ss`), at
  band 13, code 473: with the bypass 799.110 MHz at 0.1 us and 799.096 at 0.9 us, -0.005 MHz a us
  from 0.4 us on; without it 799.132 and 799.127, +0.006 MHz a us. nif stays at 746.35 mV to
  0.05 mV either way, ca and cb to 0.01 mV.
- So the VCO, its bias and its control, started from the operating point that rshunt gives, do not
  drift, with the bypass or without it. The settling that R13 saw in the whole deck open loop came
  from the deck's start: its operating point had every code bit from the logic at vdd/2
  (doc/notes/loop-bridge-start.md).
