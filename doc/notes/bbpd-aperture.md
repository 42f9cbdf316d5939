# hk_bbpd: aperture offset, a floating output and a decision with memory

Three failures met while sizing `spice/hk_bbpd.spice` with `benches/bbpd.sp` (scratch copies, not kept,
ngspice 45, 2026-12-22). The figure is the rising-edge aperture: fb's phase at the pins, minus
ref's, at which `early` flips; the limit is 15 ps.

## 1. Aperture offset of +48 to +79 ps

- Seen: first cut, fb straight on the input pair against vcm, SR latch on op/on: +79 ps at tt (tail
  2 um), +47 to +62 ps for tail 4 um and a wider vcm device. fb arriving 50 ps after ref was still
  taken as early.
- Cause: the latch decides 20 to 40 ps after ref's 50 % point: the tail first discharges its own node
  (charged to about 1.15 V through the fb device while ref is low), and the precharge PMOS hold x1/x2
  until ref passes vdd - |Vtp|. A late-rising fb then wins anyway, because fb at 1.8 V drives its device
  far harder than vcm at 0.9 V, so the integration favours it.
- Fix: fb enters the latch through one minimum inverter (fbn): it is delayed by about the latch's own
  decision delay, and its rising edge reaches the pair as a falling edge, the case with the smaller
  asymmetry. Result +18 ps (tail 4 um), then +9.7 ps with the bridge of item 2.

## 2. The winning output left floating at mid-rail

- Seen: with fbn, a cycle where fb rose during the decision left op at 0.74 V for the rest of the phase
  (on at 1.6 V); the SR latch's input sat near its threshold.
- Cause: the side that tips first can lose its own input device a few ps later (fbn falls), so x1 and
  the winning output have no path to the tail and float.
- Fix: a weak bridge NMOS (w 0.42, l 0.3, gate at vdd) between x1 and x2; the winner finishes through
  the other input device. op then reaches 0 in about 250 ps; l = 1 moved the aperture +4 ps, l = 0.3 was
  kept.

## 3. A decision with memory (up to 30 ps)

- Seen: a narrow sweep (0.02 ps steps near the flip found by the full sweep) took fb edges at +9 ps as
  late when the full sweep had taken +9.7 ps as early, and falling edges 39 ps after ref as low where the
  full sweep had their flip at +23 ps: the latch repeated its previous decision.
- Cause: op and on drove the NAND SR latch directly. The NAND's NMOS whose gate is op has its source
  at 0 or at about 1.26 V depending on the held state, so op's load (channel charge) depended on the
  last decision; the side carrying the larger load falls later and loses.
- Fix: each of op and on drives one identical inverter, whose state is the same at every decision (both
  inputs precharged high), and a NOR SR latch behind them. Check: the rising-edge aperture with the state
  before each decision held at 1 (the bench as committed) is +7.1 ps, with it held at 0 (fb's falling
  edge moved by a 30 mV offset on its source, scratch hyst_tt.sp) +7.0 ps, both at 1 ps steps.

## Final (benches/bbpd.sp, scratch wrapper wrap.sh, 2026-12-22)

| corner | aperture offset | worst resolve |
|---|---|---|
| tt 1.8 V 27 C | +7.1 ps | 0.45 ns |
| ss 1.71 V 125 C | +10.1 ps | 0.56 ns |
| ff 1.89 V -40 C | +4.2 ps | 0.31 ns |
