#!/usr/bin/env python3
import json, os, re, shutil, subprocess, sys, time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
PDK = os.environ.get("PDK_ROOT", "")
FLOW_HOME = os.environ.get("FLOW_HOME", "")
LIBS = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/lib")
RCX = os.path.join(PDK, "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre")
# the corners of config.mk, each with its RC; power at the typical one
CORNERS = {"slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"), "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min")}
TYPICAL = ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom")


class StepFailed(Exception):
    pass


def step(name, cmd, log, env=None, cwd=None):
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    print(f"flow: {name} {time.time() - t0:.0f} s (log {os.path.relpath(log, ROOT)})", flush=True)
    text = open(log, errors="replace").read()
    if rc != 0:
        raise StepFailed(f"{name} exited {rc}; the end of {log}:\n" + "\n".join(text.splitlines()[-20:]))
    return text


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise StepFailed(f"{what}: {len(found)} matches of /{pattern}/ where one was expected")
    return found[0]


def main():
    for need, what in ((PDK, "PDK_ROOT"), (FLOW_HOME, "FLOW_HOME")):
        if not need or not os.path.isdir(need):
            raise StepFailed(f"{what} is not set to a folder")
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(base, "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, TMPDIR="/tmp")
    t0 = time.time()

    step("ORFS synth to finish",
         ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}", "finish"],
         os.path.join(work, "orfs.log"), env)
    res = os.path.join(work, "results/sky130hd/hk_ctrl/base")
    odb, gds = (os.path.join(res, f) for f in ("6_final.odb", "6_final.gds"))
    for f in (odb, gds):
        if not os.path.isfile(f):
            raise StepFailed(f"the flow left no {f}")

    sta_env = dict(env, HK_ODB=odb, HK_SDC=os.path.join(FLOW, "constraint.sdc"))

    def corner_env(name, lib, rc):
        return dict(sta_env, HK_LIB=os.path.join(LIBS, lib), HK_RCX=RCX.format(rc),
                    HK_SPEF=os.path.join(work, f"hk_ctrl_{name}.spef"))

    setup, hold = {}, {}
    for corner, (lib, rc) in CORNERS.items():
        text = step(f"timing at {corner}, {rc} RC", ["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "sta.tcl")],
                    os.path.join(work, f"sta_{corner}.log"), dict(corner_env(corner, lib, rc), HK_ROLE="timing"))
        # a constraint that names nothing is a crossing left untimed
        warned = re.findall(r"^\[(?:WARNING|ERROR) .*$", text, re.M)
        if warned:
            raise StepFailed(f"timing at {corner}: " + "; ".join(warned))
        for line in re.findall(r"^Warning: .*$", text, re.M):
            print(f"flow: {corner}: check_setup: {line[9:]}")
        setup[corner] = float(one(r"^worst slack max (\S+)", text, f"setup slack at {corner}"))
        hold[corner] = float(one(r"^worst slack min (\S+)", text, f"hold slack at {corner}"))
        print(f"flow: {corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")

    text = step("power at typical, nominal RC", ["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "sta.tcl")],
                os.path.join(work, "power_typical.log"), dict(corner_env("typical", *TYPICAL), HK_ROLE="power"))
    if re.search(r"^\[(?:WARNING|ERROR) ", text, re.M):
        raise StepFailed("power at typical: " + "; ".join(re.findall(r"^\[(?:WARNING|ERROR) .*$", text, re.M)))
    power_w = float(one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", text, "report_power's total"))

    netlist = os.path.join(work, "hk_ctrl_pwr.v")
    text = step("netlist with supplies", ["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "sta.tcl")],
                os.path.join(work, "netlist.log"), dict(sta_env, HK_ROLE="netlist", HK_NETLIST=netlist))
    cells, area, core = one(r"^hk cells (\d+) area_um2 (\S+) core_um2 (\S+)", text, "the cell count")
    antennas = int(one(r"^hk antennas (\d+)$", text, "the antenna check"))
    print(f"flow: {cells} cells (no fill, no taps), {area} um2 in a core of {core} um2, "
          f"utilisation {100 * float(area) / float(core):.1f} %")

    magicrc = os.path.join(PDK, "sky130A/libs.tech/magic/sky130A.magicrc")
    text = step("Magic DRC", ["magic", "-dnull", "-noconsole", "-rcfile", magicrc, os.path.join(FLOW, "magic_drc.tcl")],
                os.path.join(work, "drc.log"), dict(env, HK_GDS=gds, HK_FLOW_DIR=FLOW))
    drc = int(one(r"^hk drc_count (\d+)", text, "Magic's DRC count"))
    print(f"flow: Magic DRC {drc}, antenna violations (OpenROAD's check_antennas) {antennas}")
    drc += antennas

    ext = os.path.join(work, "ext")
    os.makedirs(ext)
    layout = os.path.join(ext, "hk_ctrl.spice")
    text = step("Magic extraction", ["magic", "-dnull", "-noconsole", "-rcfile", magicrc, os.path.join(FLOW, "magic_ext.tcl")],
                os.path.join(work, "ext.log"), dict(env, HK_GDS=gds, HK_FLOW_DIR=FLOW, HK_EXT_DIR=ext,
                                                  HK_LAYOUT_SPICE=layout))
    one(r"^hk extracted$", text, "Magic's extraction")
    report = os.path.join(work, "lvs.rpt")
    text = step("netgen LVS", ["netgen", "-batch", "source", os.path.join(FLOW, "netgen_lvs.tcl")],
                os.path.join(work, "lvs.log"),
                dict(env, HK_LAYOUT_SPICE=layout, HK_NETLIST=netlist, HK_LVS_REPORT=report), cwd=work)
    final = re.findall(r"^Final result:\s*\n?(.*)$", open(report).read(), re.M)
    if not final:
        raise StepFailed("netgen wrote no final result")
    if final[-1].strip().startswith("Circuits match uniquely."):
        lvs = 0
    else:
        circuits = json.load(open(os.path.splitext(report)[0] + ".json"))
        lvs = max(1, sum(len(c.get("badnets", [])) + len(c.get("badelements", [])) for c in circuits))
    print(f"flow: netgen: {final[-1].strip()}")

    print(f"flow: finished in {time.time() - t0:.0f} s")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"drc_errors = {drc}")
    print(f"lvs_errors = {lvs}")
    print(f"power_mw = {power_w * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StepFailed, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
