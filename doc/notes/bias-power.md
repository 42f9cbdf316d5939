# bias: 0.2996 of 0.3 mW at ff -40 C; the outputs as 16 narrow units and the keeper's sink from ib

- Seen: p_bias_mw 0.2996 at ff -40 C (1.89 V, ib 24.6 uA), 0.4 uW under the target. The five
  outputs take 5 x 24.6 uA = 0.233 mW of it; the rest, 35 uA, was xpdd and xpb (6.2 uA each, ib / 4),
  the keeper's fixed sink xms (8.5 uA), the core and xpa (3.2 uA each), the start-up leak xst
  (2.0 uA), the keeper's tail (1.7 uA), the divider and the backstop's tail (0.6 uA each).
- Cause: (1) the Vgs/R loop ran at a quarter of ib, one unit of w = 1.4 against the outputs' four;
  (2) xms copied the beta multiplier's n1, whose current moves 1.6x from ss -40 C to ff -40 C: sized
  for 5.3 uA at ss -40 C, it drew 8.5 uA at ff -40 C.
- Fix: (1) one PMOS unit of w = 0.7, l = 1: the outputs 16 each, xpdd and xpb one each (ib / 16),
  R_X 4x as long; (2) the core at half its current (Rs l = 160, its mirror units halved, xpa and
  xma halved at the same density, so the slope stays -0.15 %/K); two xst in series (0.7 uA);
  (3) xms = ib / 4 through one unit on g (xsr) and an NMOS diode: it follows the pump's current
  (4 ib), which it must sink on average, with ib's spread (1.21x from ss -40 C to ff -40 C) instead
  of the core's. The keeper's tail stays on n1 (below).
- Tried: (a) outputs of 8 and 12 units: 0.290 and 0.276 mW (op at ff -40 C), short of 10 %;
  (b) xms from a pfet w=0.42 l=2.8 on g: 2.7 uA at ss 125 C, and vcm went 15.3 mV off under the
  pulses; (c) the keeper's tail from ib too: 0.55 uA at ss 125 C, 13.4 mV; (d) the divider legs at
  l = 480 and three xst in series: 0.2662 mW, but vcm_pulse_mv rose to 10.6 at ss -40 C (less tail
  on n1); the divider legs alone at l = 480: 0.2693 mW, and vcm_pulse_mv 9.54 at ss -40 C (9.10
  with l = 240). Not kept.
- The extra gate on g (83 units) moved the loop's second pole down; the lead-lag on y keeps its
  phase margin (doc/notes/bias-loop.md).
- Now: 0.2699 mW at ff -40 C (10.0 % below the target), 0.2535 at ff 125 C, 0.2286 at tt -40 C.
- Run: `signoff sim signoff/haakclk.toml bias --corner ff` (and tt, ss), commit f9490d1.
