# loop: the whole deck's operating point failed at ss, and the VCO stopped

- Seen: the loop bench at ss (125 C, 1.71 V; `signoff sim signoff/haakclk.toml loop --corner ss`,
  2026-12-22) failed in its open-loop check with "0 VCO edges in 60 to 140 ns". In the same deck the
  VCO ran at about 1.1 GHz for 2 ns, slowed, and stopped by 26 ns. An earlier CI run had failed at
  ff the same way ("no fb edge after prop_en in the first 45 ns").
- Cause: the whole deck's operating point. ngspice reported a singular matrix, dynamic gmin
  stepping failed, and true gmin stepping "completed" on a state that is no solution of the circuit
  (648 mA from vdd at t = 0, the prescaler's and DCD's nodes at mid-rail, vcm at 0.50 V, hk_bias's
  enable inverter at 0.76 V with its input at vdd). The transient then moved hk_bias to its real
  state within nanoseconds, except hk_vco_core's R8-filtered node `nif`: behind 1.5 Mohm and 3.4 pF
  (5 us) it held the bad 1.29 V (against 0.75 V), which starved the ring until it stopped. The fit's
  VCO-only deck at the same corner found the right point (vcm 0.859 V, `nif` 0.746 V). A separate
  `op` of the fit deck, without the ring's start state, found a wrong one too.
- Tried: `.nodeset` of hk_bias's nodes from the fit deck: gmin stepping still failed (scratch v_b);
  `option noopiter`: the same (v_c).
- Fix: `.options rshunt=1e12` in the loop decks and the fit deck: a 1 Tohm resistor from every node
  to ground (at most 1.8 pA, against the 5 us filter's 1 uA-scale currents) gives every node a DC
  path; dynamic gmin stepping then converged to the right point at ss (vcm 0.859 V, `nif` 0.746 V,
  3 mA from vdd), and the VCO rose to about 784 MHz by 50 ns as in the VCO-only deck (v_a, v_e, v_f).
- Seen next, at ff (-40 C, 1.89 V): with rshunt, gmin stepping still failed and left 0.73 A from
  vdd, the VCO's taps and the whole output path at mid-rail; the loop bench failed its open-loop
  check the same way. Taking out hk_dca or hk_outbuf (scratch v_x, v_y) let the operating point
  converge; `.nodeset` of the buffer's nodes, more iterations (itl1), gmin 1e-10 and source stepping
  did not (v_aa, v_t, v_w, v_r).
- Second fix: `.ic v(xafe.xbuf.n3)=vdd v(clkout)=0`: hk_outbuf's last stage (40/16 um) is held at a
  rail for the operating point only, and released at t = 0; gmin stepping then converged at ff with
  3.6 mA from vdd (scratch v_ad). The buffer's input stage follows the DCA within picoseconds.
- The design side: the real `nif` also starts far from its value (from 0 V at power-up) and settles
  in about 5 time constants of the R8 filter; the second review's case S1 asks for the filter to be
  bypassed until calibration ends. That rule is written in hk_vco_core's description and
  rtl/hk_ctrl.sv, and the switch comes with hk_seq (pending).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
