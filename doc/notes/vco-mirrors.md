# vco: short-channel PMOS mirrors compressed C

- Seen: with ca and cb held by pfet L = 0.15 diodes and copied by L = 0.15 mirrors into the NMOS
  band mirrors, the copy of I(ca) at C = 0.2 read 14.8 uA for 8 uA expected (+85 %)
  (scratch op1.sp, tt), and the tuning range from C = 0.2 to 0.8 was 1.2x instead of about 1.5x.
- Cause: pfet_01v8 at L = 0.15 has gm/gds ~ 8 (sizing/gmid.csv); the diode sits at |Vds| = 0.73 V
  and the copy at 1.05 V. The error is largest at the small current, so C is pulled towards 0.5.
  pfet at L = 0.3 has gm/gds ~ 55 but needs |Vgs| ~ 1.1 V, below the ca level of the interface
  (vdd - 0.75 V).
- Fix: ca and cb keep their L = 0.15 diodes, and diode and copy are each cascoded by an L = 0.15
  PMOS with its gate at vdd/3 (res_xhigh_po divider), so both drains sit at the same Vds; the
  other PMOS of the bias lines (diodes of the heads, the copies to the feet, the heads) use L = 0.3.
- Run: op1.sp after the fix: 8.96 uA for 8 uA (12 %, the same at both lines); band 0 range
  C = 0.2 to 0.8 went from 1.20x to 1.49x (scratch t1 against t2, tt).

Scratch runs named here were decks and scripts outside the repository; they were not kept.
