# div: the even-length Johnson ring locked into a short cycle

- Seen: the q-cycle model of hk_pcount (scratch johnson.py, 2026-12-22) with the textbook
  feedback dfb = not(q4 + q3 * p0b) started from state 0010 with P = 6 and stayed in a cycle of
  2 q periods: fb with twice the rate, for ever. The odd lengths (P = 5, 7) corrected themselves.
- Cause: a twisted ring of even length has more than one cycle of states; only one of them is
  the count. A static ring starts in whatever state the supply ramp leaves it.
- Fix: a third term in the feedback, dfb = not(q4 + q3 * (p0b + q2b)). It is 0 in every state of
  the proper cycles, so the counts are unchanged, and it breaks every other cycle. The model checks
  all 16 start states for each of P = 5..8 (every start reaches the count with fb high
  floor(P/2) q cycles), and 3000 q cycles with p and s changed at random (scratch seqmodel.py:
  every period is the N latched at its ld).
- Run: benches/divider.sp starts from the operating point with no initial state given; fb's first
  rising edge comes at 2.2 ns (ss), 9.5 ns (ff) and 19.6 ns (tt), and every period from there on has
  the N that was set (scratch decks, 2026-12-22).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
