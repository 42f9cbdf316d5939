# The SoC model's duty detector was tied low

- Seen: reading rtl/hk_afe_model.sv when hk_dcc joined hk_ctrl (branch dcc, merged at 415ecc6): cmp was
  `assign cmp = 1'b0`. With DCC on (CTRL's reset value 0x0E has it), hk_dcc's search in the SoC model
  would read every trial as "duty low" and drive dcc to 255; tb_hk_pll runs with DCC off, so no test
  failed.
- Cause: the model was written while dcc only followed its register, and cmp had no reader.
- Fix: the model's detector takes the code against 128 at dcd_clk's rise, as hk_dcd's latch decides:
  the model's clock is 50 % and code 128 leaves the duty as it is. `python3 rtl/tests/run.py`:
  failures = 0.
