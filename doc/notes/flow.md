# hk_ctrl's OpenROAD flow (bench flow)

flow/run.py runs OpenROAD-flow-scripts ($FLOW_HOME, sky130hd) from synthesis to the final GDS on
flow/config.mk and flow/constraint.sdc, then reads the figures in sessions of its own: OpenSTA on
6_final.odb with one Liberty loaded at a time, the slow (ss, 100 °C, 1.60 V) and the fast (ff,
−40 °C, 1.95 V) view, each with the block extracted afresh by OpenRCX on the kit's rules for its RC
(rules.openrcx.sky130A.max.calibre at slow, .min at fast), the constraints' 5 % derate on cells and
nets; power at the typical view (tt, 25 °C, 1.80 V) with the nominal rules; Magic's full DRC on
6_final.gds with the kit's sky130A tech, and OpenROAD's antenna check on 6_final.odb (Magic's deck
leaves antennas out); Magic's extraction of that GDS against the routed netlist with its supplies in
netgen, with the kit's sky130A setup. The flow's own `make lvs` is not used: it fails as installed
(the tool notes, Other tools). It prints setup_slack_ns and hold_slack_ns (the worse corner),
drc_errors, lvs_errors and power_mw, and exits non-zero when any step fails, before any figure.

    signoff sim signoff/haakclk.toml flow --out build/flowsim     # the bench, as CI runs it
    python3 flow/run.py                                           # the same, in build/flow

The RTL files are listed once, as RTL in flow/config.mk, one a line: hk_dcc.sv joins as a line of its own.

## Constraints

- clk_ref 20 ns. fb 7 ns: the top band at ff (1342 MHz) over N = 10 while calibration searches. Both
  propagated after the tree; 0.2 ns setup and 0.05 ns hold uncertainty.
- Crossings end on synchronisers' first stages, each bounded by set_max_delay 5 ns
  -ignore_clock_latency with no hold check: fb's Gray count into u_sync.g1, the watchdog's flag into
  u_lock.d1 (and into the lock port, 10 ns with its 5 ns outside), ref divided by 8 into u_lock.t1,
  bias_en's release into u_sync.r1 and u_sync.rst_fb_n. cmp, from hk_dcd's clocked comparator, is
  bounded from its port alone: today no register takes it (cmp_q is unused and removed), and hk_dcc's
  first stage will be its synchroniser.
- early: 1.0 / 0.3 ns after ref's rise (hk_bbpd's 0.31 to 0.56 ns, the design review R14), taken on
  the falling edge, a half-cycle path with its hold check at the falling edge.
- APB: 6 ns in and out, from the tree's mean arrival (/opt/signoff/sdc.tcl, at_mean_arrival);
  rst_n 2 ns, from the SoC's reset synchroniser on ref. The front end's controls 5 ns out from ref at
  the port. The constraints are sourced again after the tree (flow/post_cts.tcl), then repaired.

## Figures

Commit 5e1239d, `signoff sim signoff/haakclk.toml flow --out build/flowsim`, 2026-12-24, on 3 cores
beside other work: 6 min 56 s in all (the flow 330 s, Magic's DRC 55 s, its extraction and the rest
under 30 s); the run of f52ec89 gave the same figures in 7 min 28 s. The runs of 411488f, f80ad9c,
f9dfb76 and 1a521e8 timed the flow's own parasitics (the platform's one OpenRCX set at both corners)
and read setup 1.544 / 4.293 ns and hold 0.165 / 0.093 ns, the other figures the same, in 6 min 44 s
to 7 min 43 s.

| figure | value |
|---|---|
| cells (no fill, no taps) | 2864, 314 of them flip-flops |
| cell area | 23341 um2 |
| core area | 70393 um2 (CORE_UTILIZATION 30, PLACE_DENSITY 0.45) |
| utilisation | 33.2 % |
| setup slack, slow / fast | 1.282 / 4.298 ns (clk_ref: u_integ.settle to t[6]) |
| hold slack, slow / fast | 0.172 / 0.089 ns (fast: removal of u_lock.wd's clear from rst_fb_n) |
| early (R14), slow / fast | setup 8.89 / 8.93 ns, hold 9.72 / 9.99 ns; early_f into hk_integ 5.01 / 8.32 ns |
| DRC | 0: Magic's drc(full) 0, OpenROAD's check_antennas on the final layout 0 |
| LVS (netgen) | 0: circuits match uniquely, 2864 cells on each side (cmp unconnected) |
| power, tt | 1.68 mW: sequential 0.69, clock 0.71, combinational 0.29 |

Power is OpenSTA's report_power with its default activity: every input toggles in 10 % of its
clock's cycles and the registers carry what reaches them; clk_ref and fb at 50 MHz (fb at lock). The
architecture's budget for the logic (section 4) is 0.3 mW; the clock tree and the 314 flip-flops
clocked every cycle take 1.4 mW of the 1.68.

check_setup finds one thing at both corners: cmp has no input delay (it is asynchronous and bounded by
set_max_delay from its port). A constraint that names nothing fails the bench.

The flow itself repairs against the platform's RC estimates and its one OpenRCX set; the bench's
figures are the kit's RC corners, 0.26 ns less setup slack at slow than the flow's own parasitics.

## Planted fault

tests/faults/flow-integ-early-first.patch puts early back at the head of hk_integ's datapath. Applied
to a copy of commit aa75ced (`patch -p1`, then `python3 flow/run.py`, timed on the flow's own
parasitics): setup slack −2.184 ns at slow
(4.308 at fast), hold 0.094 ns, DRC 0, LVS 0, 1.54 mW, 2729 cells; 8 min 19 s on 3 cores.
It is not among signoff's faults: the faults group runs after the rows, and a whole second flow run
would add some 8 minutes to a CI run already near its 45. It was run once, by hand, as above; the
patch stays for that command. The project's four planted faults that CI runs are the DAC's unary
width, the BBPD's sign in the logic, the pump's current and hk_dcc's comparator sense (haakclk), and
ring B's link in the layout (hk_vco_core).

## Design notes

flow-integ-late-dn.md (the integrator's half-cycle path), flow-status-lock.md (STATUS's crossing),
flow-magic-licon.md (two cells out of use), flow-route-time.md (the global router's met1 budget).
