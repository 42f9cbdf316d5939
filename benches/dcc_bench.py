"""The dcc bench (architecture section 7): hk_dca, hk_outbuf and hk_dcd on transistors with hk_dcc in
d_cosim (Icarus), the input duty driven.

One deck at the corner, at the row's input duty (SIGNOFF_DUTY_IN, %) and frequency (SIGNOFF_FCLK_MHZ):
ckp and ckn are ideal complementary clocks of that duty through a copy of the ring's tap (hk_vco_tap's
two inverters, the source impedance and edges that hk_dca sees in the front end); hk_dca, hk_outbuf into
250 fF and hk_dcd; clk_ref 50 MHz; the lock input of hk_dcc rises at T_RUN, so the search starts on the
next clk_ref edge from code 128, ends after 8 steps (71 cycles), and tracking makes a decision every
16 cycles. Two equal tracking decisions move the code, so the search's code holds for the first 32
cycles of tracking: duty_pct is clkout's duty at vdd/2 over N_PER whole periods from T_POST after the
search's end, with the code read constant over them, and the run stops there. The maximum step is a
fiftieth of the period (the tool notes' step for frequency).

Figures: duty_pct; code (at the end), search_us (from the lock input to the search's end), ckp_duty_pct
(the duty hk_dca received).
"""
import os

from common import BenchError, emit, figures, need, run_ngspice
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model", "cosim"))
import cosim  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
WRAPPER = os.path.join(ROOT, "model", "cosim", "hk_dcc_cosim.sv")
VVP = "hk_dcc_cosim.vvp"

T_REF = 20e-9
T_CLK0 = 10e-9               # clk_ref's first rising edge; rst_n low over it
T_RST = 25e-9                # rst_n released in clk_ref's low phase
T_RUN = 45e-9                # the lock input, in the low phase before the edge at 50 ns
T_HAND = 12e-9               # the logic's outputs drive the deck from here (the reset edge set them)
SEARCH_CYCLES = sum(s + 3 for s in (8, 8, 7, 6, 5, 5, 4, 4))    # hk_dcc's settles, 3 cycles more a step
T_POST = 5e-9                # hk_dca's settling after the search's last code, before the window
N_PER = 64                   # whole periods of clkout in the measured window
EDGE = 60e-12                # the ideal clocks' edges, before the tap


def compile_logic(folder):
    import shutil, subprocess
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog not found")
    out = os.path.join(folder, VVP)
    if os.path.exists(out):
        os.remove(out)
    cmd = ["iverilog", "-g2012", "-s", "hk_dcc_cosim", "-o", out, WRAPPER,
           os.path.join(ROOT, "rtl", "hk_dcc.sv"), os.path.join(ROOT, "rtl", "hk_sync.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(out):
        raise BenchError("iverilog failed (exit %d): %s" % (r.returncode, r.stderr.strip()))


def deck(corner, duty, fclk):
    vdd = corner.vdd
    per = 1e-6 / fclk
    hi = duty / 100 * per - EDGE
    t_start = T_CLK0 + T_REF * round((T_RUN - T_CLK0) / T_REF + 0.5)      # the first edge after T_RUN
    t_srch = t_start + SEARCH_CYCLES * T_REF
    t_win = t_srch + T_POST
    t_stop = t_win + (N_PER + 1) * per + 0.5e-9
    bits = [f"d{i}" for i in range(8)]
    preset = {b: (128 >> i) & 1 for i, b in enumerate(bits)}
    preset["dcd_clk"] = 0
    hand = "\n".join(f"bh_{n} {n} 0 v = time < {T_HAND} ? {v * vdd:g} : v({n}_q)" for n, v in preset.items())
    outs = [f"d{i}" for i in range(7, -1, -1)] + ["dcd_clk", "srch"]
    aout = [n + "_q" if n in preset else n for n in outs]
    return f"""* dcc: input duty {duty:g} %, {fclk:g} MHz, hk_dcc in d_cosim
.include {corner.header}
.include {corner.netlist}
.temp {corner.temp:g}
vsup vdd 0 {{vdd}}
* the input: ideal clocks of the set duty through the ring's tap (hk_vco_tap: 0.84/0.42, then 2/1)
vsp sp 0 pulse(0 {{vdd}} 1n {EDGE} {EDGE} {hi:.6g} {per:.6g})
vsn sn 0 pulse({{vdd}} 0 1n {EDGE} {EDGE} {hi:.6g} {per:.6g})
xpp1 mp sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnp1 mp sp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpp2 ckp mp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnp2 ckp mp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpn1 mn sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnn1 mn sn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpn2 ckn mn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnn2 ckn mn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdca vdd 0 ckp ckn {' '.join(bits)} ckd hk_dca
xbuf vdd 0 ckd clkout hk_outbuf
cload clkout 0 250f
xdcd vdd 0 clkout dcd_clk cmp hk_dcd
ccmp cmp 0 10f
* the logic: clk_ref 50 MHz, reset over its first edge, the lock input at {T_RUN * 1e9:g} ns
vclk clk_ref 0 pulse(0 {{vdd}} {T_CLK0} 20p 20p {T_REF / 2 - 20e-12:.6g} {T_REF})
vrst rst_n 0 pwl(0 0 {T_RST} 0 {T_RST + 20e-12:.6g} {{vdd}})
vrun run 0 pwl(0 0 {T_RUN} 0 {T_RUN + 20e-12:.6g} {{vdd}})
adcc_in [clk_ref rst_n run cmp] [dg_clk dg_rst dg_run dg_cmp] dcc_adc
adcc_logic [dg_clk dg_rst dg_run dg_cmp] [{' '.join('dg_' + n for n in outs)}] dcc_logic
adcc_out [{' '.join('dg_' + n for n in outs)}] [{' '.join(aout)}] dcc_dac
.model dcc_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p
.model dcc_logic d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=10p
.model dcc_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=20p t_fall=20p
* the code from the operating point until the reset edge has set the logic's outputs
{hand}
bcode code 0 v = ({' + '.join(f'{1 << i}*v(d{i})' for i in range(8))})/{vdd:g}
* hk_dcd's averages start at vdd/2 (its bench's start)
.ic v(xdcd.a1)={vdd / 2:g} v(xdcd.avg)={vdd / 2:g} v(xdcd.r1)={vdd / 2:g} v(xdcd.vref)={vdd / 2:g}
.options method=trap klu
.control
set num_threads=1
* ngspice lowers trtol to 1 with XSPICE devices present; xtrtol keeps the analog default
set xtrtol=7
save clkout ckp code srch cmp dcd_clk xdcd.avg xdcd.vref vdd
tran 5p {t_stop:.6g} 0 {per / 50:.4g}
meas tran t_end when v(srch)={vdd / 2:g} fall=1
meas tran code_srch find v(code) at={t_srch + 10e-9:.6g}
meas tran code_end find v(code) at={t_stop - 0.2e-9:.6g}
meas tran code_min min v(code) from={t_win:.6g} to={t_stop:.6g}
meas tran code_max max v(code) from={t_win:.6g} to={t_stop:.6g}
meas tran t_r0 when v(clkout)={vdd / 2:g} rise=1 from={t_win:.6g}
meas tran t_rn when v(clkout)={vdd / 2:g} rise={N_PER + 1} from={t_win:.6g}
meas tran p_r0 when v(ckp)={vdd / 2:g} rise=1 from={t_win:.6g}
meas tran p_rn when v(ckp)={vdd / 2:g} rise={N_PER + 1} from={t_win:.6g}
* what hk_dcd weighs: clkout's mean over the same periods, and its two inputs there
set tr0s = $&t_r0
set trns = $&t_rn
meas tran vmean avg v(clkout) from=$tr0s to=$trns
meas tran vavg avg v(xdcd.avg) from=$tr0s to=$trns
meas tran vref avg v(xdcd.vref) from=$tr0s to=$trns
let hsum = 0
let psum = 0
let k = 1
while k <= {N_PER}
  set ks = $&k
  meas tran rk when v(clkout)={vdd / 2:g} rise=$ks from={t_win:.6g}
  set rks = $&rk
  meas tran fk when v(clkout)={vdd / 2:g} fall=1 from=$rks
  let hsum = hsum + fk - rk
  meas tran qk when v(ckp)={vdd / 2:g} rise=$ks from={t_win:.6g}
  set qks = $&qk
  meas tran gk when v(ckp)={vdd / 2:g} fall=1 from=$qks
  let psum = psum + gk - qk
  let k = k + 1
end
let duty = 100*hsum/(t_rn - t_r0)
let pduty = 100*psum/(p_rn - p_r0)
let srch_us = (t_end - {t_start:.6g})*1e6
let per_ps = (t_rn - t_r0)*1e12/{N_PER}
let mean_pct = 100*vmean/{vdd:g}
let dcd_in_mv = 1e3*(vavg - vref)
echo duty_pct = $&duty
echo ckp_duty_pct = $&pduty
echo code = $&code_end
echo code_search = $&code_srch
echo code_min = $&code_min
echo code_max = $&code_max
echo search_us = $&srch_us
echo period_ps = $&per_ps
echo mean_pct = $&mean_pct
echo dcd_in_mv = $&dcd_in_mv
.endc
.end
""", t_start, t_win, t_stop


def condition(name):
    v = os.environ.get(name)
    if v is None:
        raise BenchError(f"{name} unset: the dcc bench runs at a row's input duty and frequency "
                         "(e.g. signoff sim signoff/haakclk.toml dcc --corner tt --at duty_in=40,fclk_mhz=800)")
    return float(v)


def run(corner):
    duty = condition("SIGNOFF_DUTY_IN")
    fclk = condition("SIGNOFF_FCLK_MHZ")
    compile_logic(corner.dir)
    text, t_start, t_win, t_stop = deck(corner, duty, fclk)
    out = run_ngspice(corner, "dcc", text)
    figs = figures(out)
    d, pd, code, cs, cmin, cmax, srch, per = need(figs, "duty_pct", "ckp_duty_pct", "code", "code_search",
                                                    "code_min", "code_max", "search_us", "period_ps")
    if round(cmin) != round(cmax) or abs(cmin - round(cmin)) > 0.01 or abs(cmax - round(cmax)) > 0.01:
        raise BenchError(f"the code moved in the measured window ({cmin:.2f} to {cmax:.2f})")
    if t_start + srch * 1e-6 > t_win - 2e-9:
        raise BenchError(f"the search ended at {(t_start + srch * 1e-6) * 1e6:.4f} us, inside the measured window "
                         f"from {t_win * 1e6:.4f} us")
    if abs(per - 1e6 / fclk) > 0.01 * 1e6 / fclk:
        raise BenchError(f"clkout's period {per:.1f} ps is not the input's {1e6 / fclk:.1f}")
    mean, din = need(figs, "mean_pct", "dcd_in_mv")
    print(f"# input {duty:g} % at {fclk:g} MHz: hk_dca received {pd:.2f} %; the search ended on code {cs:.0f} "
          f"after {srch:.3f} us; code {code:.0f} over the last {N_PER} periods before {t_stop * 1e6:.3f} us; "
          f"there clkout's mean is {mean:.2f} % of vdd and hk_dcd's inputs differ by {din:+.2f} mV", flush=True)
    emit("duty_pct", d)
    emit("code", round(code), "{:d}")
    emit("search_us", srch)
    emit("ckp_duty_pct", pd)
