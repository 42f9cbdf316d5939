# loop: the VCO rose for over 100 ns after the warm start, from the bridges' unknown level

- Seen: in the loop bench's start run at tt (the whole deck open loop, band 10, code 559, N = 16;
  `signoff sim signoff/haakclk.toml loop --corner tt`, 2026-12-22) the VCO ran at 732.9 MHz over
  20 to 30 ns, 789.4 over 50 to 60, 798.4 over 90 to 100 and 799.5 over 140 to 150 ns, still
  rising when the loop closed, while vp had been steady from 20 ns. The VCO-only fit deck at the
  same code settles within its first few periods. The second review's R13 read the same kind of
  settling in the whole deck over the first microsecond (-0.5 MHz, "as ca and cb settle").
- Cause: the deck, not the circuit. hk_ctrl's outputs reach the AFE through dac_bridge, which
  gives out_undef (vdd/2) while a logic output is still unknown, as it is at the operating point;
  so the operating point had every DAC, band, divider and duty-code bit at 0.9 V, and the boot's
  writes switched them to the preset codes only at about 1 ns. The DAC's and the core's slow bias
  nodes then settled from that wrong point. On silicon the registers hold their codes before the
  bias and the VCO start.
- Fix: the loop deck puts the registers' codes (band, DAC, divider, duty code; prop_en and
  dcd_clk low) on the AFE's inputs from the operating point, through behavioural switches that hand
  over to the logic's outputs at 2 ns, when the boot has set them to the same values.
- After the fix, same deck and code: 800.4 MHz over 0 to 10 ns, 798.6 from 50 ns on (within
  +-0.1 MHz in 10 ns windows, which alias the divider's 20 ns pattern), 798.88 MHz over the
  check's 110 to 150 ns.
