# model: the BBPD vernier missed the aperture at ss

- Seen: ss, 125 C: `bbpd_flips = 0` and no aperture: every decision in the sweep was the same.
- Cause: not established. The model's vernier (benches/bbpd.sp shortened to 44 cycles, -20 to
  +24 ps in 2 ps steps of fb's rising edges) should bracket a flip at +10 ps, yet held decisions of
  one kind only; the sweep's first cycles, nearest the detector's start, are the likeliest suspect.
- Fix: 86 cycles over -60 to +69 ps in 3 ps steps of the rising edges (about 20 s a run): ss
  +10.1 ps, tt +7.7 ps, as benches/bbpd.sp reads them at 1 ps.
- Run: `signoff sim signoff/haakclk.toml model --corner ss --at ndiv=16`.
