# bias bench: its start-up transient diverged under KLU

- Seen: the clean-clone CI run of 4ce96a1, with `.options klu` in benches/bias.sp (the design review,
  R26, switched every transient deck): at tt -40 C, tt 125 C and ss -40 C ngspice stopped with
  "Error: 1.27946e+234, 2 out of range for ^" after the operating point's gmin stepping, and every
  hk_bias row gave no value there.
- Cause: not found within the session; the same deck with the Sparse solver runs at those corners.
- Fix: the bias bench stays on Sparse. R26 is about the decks that compare fb's edges to 1 ps (the
  loop's, the vco and model benches'); this bench compares none.
- Runs, `signoff sim signoff/haakclk.toml bias --corner C --at temp=T` at 4ce96a1 with the bench on
  Sparse: tt -40 C startup 0.476 us, power 0.229 mW, vcm 17.2 mV, vcm pulses 9.02 mV, ib pulses
  4.5 ppm; ss -40 C 0.753 us, 0.199 mW, 17.4 mV, 9.10 mV, 6.9 ppm; tt 125 C 0.454 us, 0.194 mW,
  12.3 mV, 5.53 mV, 3.5 ppm: every row met.
