# model: the divider's edges fell on the simulator's time points

- Seen: the oscillator alone at 800 MHz into the behavioural divider (adc_bridge, d_fdiv, N = 16),
  2 us at a 10 ps and a 20 ps step ceiling: the fb periods spread by 5.0 ps rms, and 2.7 ps with a
  1 ps RC on the oscillator's output. The first step responses of the loop moved in jumps of 5 to
  13 ps from cycle to cycle.
- Cause: adc_bridge compares its input only at the analog time points, so an edge is read at the
  first point after the crossing: up to one step late. ckp is an algebraic output of hk_osc.va, so
  the truncation error never shortens the step across its edges. A first fix that bounded the step
  while |x| < 0.03 did nothing at a 20 ps ceiling: the steps jumped the 12 ps window whole.
- Fix: hk_osc.va bounds each step to half the time left to its next edge (the angle to x = 0 over
  w), down to 0.25 ps. fb periods spread 0.04 ps rms at 10 ps and 0.15 ps at 20 ps; the loop's step
  response decays smoothly (7 % a cycle at tt, C near 0.55). The model's decks run at 20 ps.
- The trapezoidal rule also runs the oscillator 0.03 to 0.1 % slow at these steps (0.8 to 3 LSB at
  800 MHz): model_bench.osc_error measures it at each lock point and the law is shifted by it.
- Run: `signoff sim signoff/haakclk.toml model --corner tt --at ndiv=16` (the step response of
  step_response() is the loop bench's; its decks are model/hk_model.spice with the oscillator).
