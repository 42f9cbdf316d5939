#!/usr/bin/env python3
"""The loop broken at xpb's gate: gb held at g's DC level by a 1 GH inductor, driven through 1 kF; T = -v(g) / v(gb)."""
import os
import re
import subprocess
import sys

LOADS = """\
vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en ib_cp ib_v2i ib_dac ib_vco ib_dcc vcm hk_bias_lg
xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
xlv2 ib_v2i ib_v2i 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 m=8
xlda ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=18 m=341
xlvc ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xldc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
"""

CONTROL = """\
.control
set num_threads=1
ac dec 50 1k 10g
let t = -v(xdut.g)/v(xdut.gb)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac fu when mag=0 fall=1
meas ac phu find ph when mag=0 fall=1
meas ac g0 find mag at=1k
if length(fu) = 1 and length(phu) = 1
  let fum = fu/1e6
  let pm = 180 + phu
  echo bias_loop_gain_db = $&g0
  echo bias_loop_fu_mhz = $&fum
  echo bias_loop_pm_deg = $&pm
else
  echo bias_loop: FAILED: no unity-gain crossing
end
.endc
.end
"""


def fail(msg):
    print(f"bias_loop: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        header, netlist, run = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as e:
        fail(f"{e.args[0]} is not set (run it through signoff)")
    text = open(netlist).read()
    m = re.search(r"^\.subckt hk_bias .*?^\.ends hk_bias", text, re.S | re.M | re.I)
    if not m:
        fail(f"no hk_bias in {netlist}")
    cell, n = re.subn(r"^(xpb\s+x\s+)g(\s)", r"\1gb\2", m.group(0), flags=re.M)
    if n != 1:
        fail("xpb x g ... not found once in hk_bias")
    cell = cell.replace(".subckt hk_bias ", ".subckt hk_bias_lg ", 1).replace(".ends hk_bias", "")
    cell += "lbrk gb g 1e9\ncbrk gb inj 1e3\nvinj inj vss dc 0 ac 1\n.ends hk_bias_lg\n"
    deck = os.path.join(run, "bias_loop.sp")
    with open(deck, "w") as f:
        f.write(f"hk_bias loop gain\n.include {header}\n.include {netlist}\n{cell}\n{LOADS}\n{CONTROL}")
    out = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=run)
    with open(os.path.join(run, "bias_loop.log"), "w") as f:
        f.write(out.stdout + out.stderr)
    figs = dict(re.findall(r"^(bias_loop_\w+) = (\S+)$", out.stdout, re.M))
    if out.returncode != 0 or len(figs) != 3 or "FAILED" in out.stdout:
        fail(f"ngspice failed or printed no figures (exit {out.returncode}); see bias_loop.log")
    for k in ("bias_loop_gain_db", "bias_loop_fu_mhz", "bias_loop_pm_deg"):
        print(f"{k} = {float(figs[k]):.4g}")


if __name__ == "__main__":
    main()
