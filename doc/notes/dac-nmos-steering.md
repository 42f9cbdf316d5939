# hk_dac: what NMOS-only steering with a fixed reference gate costs, and where it stops

Met while replacing the PMOS switches to cb (dac-cold-cb.md) by an NMOS switch MB to cb with its gate at a
fixed vr, the input-gated NMOS MA to ca kept (scratch variants v1 to v5, ngspice 45, one thread,
kit models at tt 1.8 V, ss 1.71 V, ff 1.89 V, each at -40 and 125 C; benches/dac.sp and copies of it whose
core stand-in is the core's cascoded W = 80 diode, ideal holds at vdd - 0.95 V and vdd - 0.6 V, or the
bench's diode with its gate shifted so that ca sits at either end).

- Seen, total current: first variant (units l = 12, vr = 0.72 vdd): I(ca) + I(cb) varied 0.59 to 0.87 %
  over the codes (limit 0.5 %), rising with the code. DNL, monotonicity, C and settling were within limits.
- Cause: a cell's node s sits near ca (or vdd - Vgs(MA)) while it feeds ca and at vr - Vgs(MB) while it
  feeds cb: 0.37 to 0.45 V apart, and the unit source's current moves 0.8 to 1 % over that drain swing.
  The swing cannot simply be made small: in the ca state MB's gate-source voltage is short of the
  conducting one by exactly that swing dV, so MB leaks about exp(-dV / (n kT/q)) of the cell. With vr at
  0.85 vdd the leak gave DNL 2 LSB and a non-monotonic step at ss -40 C (v3c, binary switch bodies
  still on s, see below).
- Fix: units at l = 18 (half the drain sensitivity of l = 12 at ss -40 C, scratch unit.sh; l = 19.9 and
  20 found no operating point at ss -40 C) and vr = 0.8 vdd (dV 0.23 to 0.32 V): 0.19 to 0.41 %, DNL at
  most 0.06 LSB, leak at most 0.18 % of a cell.
- Seen, switch bodies: with MA's and MB's bodies on s (as the previous binary cells had them), the 1-LSB
  cell read 1.14 LSB and DNL reached 0.59 LSB at ss -40 C with the core's diode (v3a).
- Cause: in the ca state at low codes cb sits 0.08 V below ca, so MB conducts from s (at ca) to cb with
  cb as its source and its body (at s) forward of it: about 8 nA a cell, whatever the cell's size.
- Fix: every switch body at vss (DNL 0.02 LSB there, v4a, v5). Settling stayed within 3.6 ns on ca and
  4.2 ns on cb.
- Limit, open: at 125 C with ca held near vdd - 0.95 V (diode gate shifted down 0.34 to 0.50 V), MB's leak
  gives DNL 0.49 (ss), 0.70 (tt), 0.78 LSB (ff); at vdd - 0.8 V it is 0.05 to 0.07 LSB. The core's diode holds
  ca at vdd - 0.34 to vdd - 0.61 V at 125 C, so this needs ca 0.3 V below where the core puts it. If the
  core's level ever moves that far hot, the way out is a vr that falls with temperature (an NMOS diode at
  the foot of the divider), which also lowers the cold swing.
- Not a finding: with ca and cb on ideal voltage sources, the transient's I(vsa) alternates by about 55 nA
  between time points (trap ringing of a source driving the nodes' capacitance), so "settle" read 9 to 14 ns
  there; with a diode hold (any level above) it is 1.9 to 4.3 ns.
- Runs: scratch scripts, not kept (run.sh, mkbench.py, gen.py, unit.sh); committed bench: signoff sim signoff/haakclk.toml
  dac --corner tt|ss|ff --at temp=-40|125.
