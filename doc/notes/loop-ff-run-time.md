# loop: the bench at ff (-40 C) runs past R1's 23 minutes

- Seen: `signoff sim signoff/haakclk.toml loop --corner ff` (2026-12-22) was stopped by signoff at
  23 minutes twice: once with device bypass on (wt_ff, the loop deck started at 13 min and had used
  12.9 CPU minutes at the stop), once with bypass off (ffb0). The CI run before had stopped the same
  way. At tt and ss the bench takes 15 to 18 minutes.
- Cause: at -40 C every Newton solve of the ring takes about twice the iterations. Over 40 ns of the
  open-loop deck (runs/lead scr_ff): ff -40 C 20419 iterations for 1891 accepted points, 35.5 s;
  tt 27 C 8203 for 1662, 16.3 s. The VCO-only fit deck shows the same (ff -40 C 18677 iterations
  for 1822 points; ff at 27 C 7747 for 1610; tt at -40 C 15414 for 1758): it is the temperature,
  not the process, and it stays when the bias, the V-to-I or the DAC is behavioural, and when the
  filter resistor is an ideal one. Looser tolerances (vntol 1e-4, abstol 1e-9, reltol 4e-3) and gear
  integration left the count where it was. The 1.9 us run at ff would take about 30 minutes.
- Not fixed yet. The rows lock, phase_error and spur at ff stand on the pending list with this
  reason. What comes next: find the ring's devices whose solve does not converge in a few steps at
  cold (the multiplexers' keepers, whose latch gain rises at -40 C, are the first suspects), and the
  drawn core's extraction, which changes the deck anyway (milestone 3).
