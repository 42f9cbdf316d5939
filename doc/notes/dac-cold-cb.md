# hk_dac: the PMOS switches to cb stop conducting at -40 C (ss, tt) — fixed

- Seen: benches/dac.sp at ss 1.71 V and at tt 1.8 V, both at -40 C (scratch dac_ssc.sp,
  dac_ttc.sp, 2026-12-22; not a corner of the dac bench, but the vco bench's range rows run every
  corner at -40 C): C = 0.50 / 0.71 / 0.80 at codes 0 / 512 / 1023 at ss -40 C (0.35 / 0.62 / 0.80 at
  tt -40 C), and I(ca) + I(cb) moving by 130 % (75 %) over the codes. With the core's W = 80 diode as
  the stand-in (dac_ssc80.sp) the same. ff -40 C, tt 27 C and ss 125 C are within limits.
- Cause: the stand-in diodes hold ca and cb at 0.77 to 0.84 V at ss -40 C (vdd - 0.9 V); a cell's
  PMOS switch to cb has its gate at 0 and its source at cb, so 0.8 V of gate drive against a cold ss
  |Vtp| of about 0.9 V: off. The cells meant for cb then have no path, and their sources pull their
  nodes to ground. doc/notes/vco-ca-level.md saw the same from the core's side.
- Tried: the PMOS switches' n-well tied to cb (their source) to remove the body effect
  (scratch dac_pb.spice): tt -40 C improves (C at code 0 is 0.22, total-current variation 12 %),
  ss -40 C does not (0.47, 120 %). Not committed.
- Ways out considered: (1) NMOS-only steering, an NMOS to each of ca and
  cb driven by the input and its complement: one inverter per cell, 5 MOSFETs a cell, about 108 in all
  instead of 66; (2) the logic delivers t and b with their complements (21 more ports, interface
  change); (3) the core holds ca and cb nearer vdd - 0.6 V at -40 C (interface level change, see
  vco-ca-level.md).
- Fix: NMOS-only steering with no new port and still 3 MOSFETs a cell: the switch to cb is an NMOS whose
  gate is a fixed vr = 0.8 vdd (res_xhigh_po divider inside hk_dac), the switch to ca keeps the input as
  gate (spice/hk_dac.spice; the trade that sets vr and what it cost: dac-nmos-steering.md).
- Shown by: signoff sim signoff/haakclk.toml dac at tt, ss, ff, each at -40 and 125 C: C at code 0 is
  0.200 to 0.2003 (0.50 before at ss -40 C), I(ca) + I(cb) varies 0.19 to 0.41 % over the codes.

Scratch runs named here were decks and scripts outside the repository; they were not kept.
