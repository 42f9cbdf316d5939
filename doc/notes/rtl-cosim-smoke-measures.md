# smoke.sp: measures named like nodes, and parameters in .control

**Failure.** The first run of model/cosim/smoke.sp measured the DAC code right but printed
`Error: no such vector as v(bias_en)/vdd` for bias_en, prop_en and s, and cosim.py reported
them unmeasured.

**Cause.** In the `.control` block, `{vdd}` is not substituted (it is a netlist parameter), and a
measure named `bias_en` shadows the node vector of the same name.

**Fix.** The static measures are named `m_*` and measure the node voltage itself; cosim.py
compares them with the supply (1.8 V). cosim.py now also fails the smoke on any ngspice line with
"error" in it, so a measure that did not run cannot pass.
