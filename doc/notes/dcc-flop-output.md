# dcc: a flop, read one edge after the DCC write

**Seen.** With hk_dcc in hk_ctrl, tb_hk_ctrl failed 7 checks "dcc output N" in "BAND, DCC, GEAR,
CTRL written and read back" (`python3 rtl/tests/run.py`, with hk_dcc first wired into hk_ctrl).

**Cause.** dcc was the DCC register itself (`assign dcc = dcc_ovr`), and the test read it at the end
of the write's access phase. hk_dcc drives dcc from its own flop, as every output into the front end
is a flop (doc/interfaces.md): in bypass it takes the register one edge later, as the page's register
rule says ("what it drives follows one edge later").

**Fix.** The test checks that dcc has not moved at the end of the access and reads it one edge later
(commit ce0832e). The register path stays a flop: a combinational mux from the register into hk_dca's
code lines would be a glitch path into the output clock.
