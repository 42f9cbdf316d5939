# Icarus 13: part-selects inside always_comb

**Failure.** The first hk_integ.sv and hk_regs.sv compiled, but Icarus Verilog 13 printed
`sorry: constant selects in always_* processes are not fully supported` for `sum_dn[AW-1:0]`,
`d_n[9:6]` (thermometer loop) and `code_now[9:8]` (read mux): the process is made sensitive to the
whole vector. The simulation was right, but the warnings would hide real ones in every run.

**Cause.** Icarus does not compute the sensitivity of `always_comb` bit by bit for constant part-selects.

**Fix.** The step, the saturating next value and the thermometer are continuous assignments (a
`genvar` loop for t); the read mux takes a pre-assembled `codeh_rd` word. No warnings are left;
`verilator --lint-only -Wall` is clean too.
