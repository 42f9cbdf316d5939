# Detailed routing took five minutes

- Seen: ORFS's detailed route of hk_ctrl took 305 s of a 393 s flow on 3 cores, with 1488 violations
  after its first pass, 931 of them shorts on met1 (CORE_UTILIZATION 30, the platform's global
  routing adjustment of 0.2 on every layer). At 40 % it was 173 to 322 s.
- Cause: met1 holds the cells' rails and every pin's access; the global router counted 80 % of its
  tracks free and sent half the wire there (38 mm of 75), and the detailed router tore it up for
  four passes of about 40 s each.
- Fix: flow/fastroute.tcl leaves met1 half its tracks (adjustment 0.5, 0.2 above it): 1168 violations
  after the first pass, 0 after the fourth, 182 s for detailed routing and 290 s from synthesis to
  route (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flowdev3 route` with
  FASTROUTE_TCL=flow/fastroute.tcl, the RTL of commit 411488f, before the DONT_USE_CELLS line). The bench's whole time is in doc/notes/flow.md.
