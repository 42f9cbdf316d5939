#!/usr/bin/env python3
"""haakclk: the one command of the benches vco, model, loop, pullin and dcc (architecture section 7).

    python3 benches/pll.py vco     every band at C = 0.2, 0.5, 0.8 and the ends, the stage bench, the law
    python3 benches/pll.py model   the blocks measured at the corner, the behavioural loop (model/hk_model.spice,
                                 model/hk_osc.va, hk_ctrl in d_cosim): bandwidth, peaking, lock time, jitter
    python3 benches/pll.py loop    the first-cut fit at the corner, then the transistor loop from that warm start
                                 (development options: --behav LEAF,LEAF  --stop US)
    python3 benches/pll.py pullin  the loop bench's fit, check and passes, then the pull-in deck from half an LSB
                                 above the lock code in place of the locked and step decks
    python3 benches/pll.py dcc     hk_dca, hk_outbuf, hk_dcd with hk_dcc in d_cosim at the row's input duty and
                                 frequency (SIGNOFF_DUTY_IN, SIGNOFF_FCLK_MHZ): duty_pct after the search

signoff runs it once for each corner (SIGNOFF_* in the environment); decks go to $SIGNOFF_DIR,
with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and spice/hk_afe.spice included. It prints 'name = value'
and exits non-zero when a simulation or a measure fails.
"""
import os, sys, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import BenchError, Corner  # noqa: E402

BENCHES = ("vco", "model", "loop", "dcc", "pullin")


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    t0 = time.time()
    try:
        corner = Corner()
        if argv[1] == "pullin":
            __import__("loop_bench").run(corner, argv[2:], pull=True)
        else:
            mod = __import__(argv[1] + "_bench")
            mod.run(corner, argv[2:]) if len(argv) > 2 else mod.run(corner)
    except BenchError as e:
        print(f"pll.py {argv[1]}: FAILED: {e}", file=sys.stderr, flush=True)
        return 1
    print(f"# pll.py {argv[1]} at {corner.name} {corner.temp:g} C took {time.time() - t0:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
