# bias: the vcm follower could not source 100 uA at 1.71 V

- Seen: the class-AB follower sat at 0.935 V unloaded, 0.803 V sourcing and 1.083 V sinking 100 uA
  and stayed on with en low. An NMOS follower w=40 l=0.15 with its source at
  vdd/2 needs Vgs = 0.85 V at 100 uA at ss -40 C (0.75 V at tt), so its gate would have to sit at
  1.71 V: no follower with a current source above it fits at 1.71 V.
- Cause: the NMOS follower's body effect at vdd/2, and a diode string whose mid-point follows the
  NMOS and PMOS thresholds rather than vdd/2.
- Fix: common-source outputs (xmn sinks, xmp sources), each driven by its own five-transistor
  amplifier that compares vcm with vdd/2 + 8 mV or vdd/2 - 8 mV from an xhigh_po divider; Miller
  capacitors from vcm; 1.8 pF of MiM on vcm. Between the references both outputs are off (18 nA).
  With en low the source amplifier's output floated and xmp and xmn conducted 0.27 mA (tt), 0.81 mA
  (ff 125 C): xcl now holds xmp's gate at vdd.
- Run: benches/bias.sp vcm_err_mv: 8.1 mV (tt), 6.9 to 10.1 mV (ss), 4.5 to 8.5 mV (ff), load
  -100 to +100 uA.
- Later: under the charge pump's pulses this buffer let vcm wander 180 mV; replaced by a keeper with
  no dead band (doc/notes/bias-vcm-pulses.md).
