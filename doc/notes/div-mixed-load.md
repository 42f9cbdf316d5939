# div: p and s were taken at different instants (a mixed N), twice

R10 asks that each fb period run with the p and s present at its ld, never a mix of two settings.
benches/divider.sp changes p0, p1 and s together; a period whose N is neither the old nor the new
setting is a mix.

## 1. s in a flip-flop, p in latches

- Seen: at 609.6 ns (tt, 2026-12-22) a period of 13 VCO cycles between settings 15 and 12: p from
  the new setting, s from the old. The change came about 60 ps after q's edge.
- Cause: hk_scount took s with a flip-flop (D = ld and s, through a NAND and an inverter) on q's
  falling edge; hk_pcount's p latches closed two gates after that edge. The two samplers' instants
  were about 120 ps apart.
- Fix: s goes through a latch of the same kind as the p latches, closed by the same q edge
  through the same kind of gate (a q-driven pull-down, at half size for one latch).

## 2. The latch enable reopened after the ld cycle

- Seen: at 605.8 ns (tt) a period of 13 cycles where 15 was latched; the change came 0.9 ns after
  the capture, yet p took it. The latch enable, ld and not q, rose again for about 150 ps after the
  q edge that ends the ld cycle.
- Cause: ld comes from the flip-flops' outputs, so it falls a clock-to-output delay after q's
  edge; q falls first and ld and not q is true in between.
- Fix: hk_pcount's enable is nor(mb3, m4, q), taken from the master latches, which change only
  while q is high: no glitch at either end. hk_scount's enable nor(ldb, q) keeps the glitch, which
  is harmless there: mc is ignored while q is low, and the next ld takes s again.

## 3. What is left: the sampling window

- Run: scratch ap_sweep.sh, tt, N 15 to 12 with all three bits switched in 20 ps at a swept
  time near one capture (q's rising edge at 40.5954 ns), in 2 ps steps: changes starting up to
  40.600 ns gave 12, from 40.606 ns on 15, and at 40.602 and 40.604 ns 16 (p0 new, p1 old).
- Cause: any two samplers of asynchronous bits differ by a few picoseconds (here rising and
  falling data leave the transmission gates at slightly different points of the enable's edge).
- What follows: the window is about 5 ps wide, about 20 ps after q's rising edge inside ld. That
  edge comes about 3 ck cycles after fb rises (3.5 ns at 800 MHz, 5.8 ns at 500 MHz); in lock fb
  sits on ref's edge, so logic that updates div_p and div_s within about 2.5 ns after ref's rising
  edge (or on its falling edge, 10 ns later) never meets the window. The bench starts its changes
  0.70 ns after a ck edge, 0.6 ns from every capture.

## Figures after the fixes

benches/divider.sp through `signoff sim` (scratch div.toml), 2026-12-22: div_count_errors 0 over
55 to 56 periods and all 42 transitions at tt, ss and ff. The same deck with ck at 1.2 GHz (scratch
div12.sp, ss 1.71 V 125 C): 0 errors over 84 periods.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
