# dcc: the search outran hk_dcd's average at ss

**Seen.** `signoff sim signoff/haakclk.toml dcc --corner ss --samples 0 --at duty_in=40 --at fclk_mhz=500 -j 1`
with every search step 4 cycles of settling (7 cycles a step, commit 8cdf348): duty_pct 51.39, code
192, and hk_dcd's inputs 22 mV apart (1.3 % of duty) over the measured window. tt, 40 %, 800 MHz read
50.25 and ff, 60 %, 800 MHz 50.33 with the same logic.

**Cause.** The run's deck, rerun with hk_dcd's two inputs written out: the search's second trial
(code 192, 80 ns after the change from 128) was decided with the inputs 2.2 mV apart, below, while
at the end of the run the same code held them 22.7 mV apart, above; every later trial (193 to 224)
read above, so the search kept 192. After the change the difference closed from -199 mV as -77, -43,
-24, -14, -7, -4 mV at 40, 60 ... 140 ns: a tail of about 34 ns a decade-e (0.56 every 20 ns), where
the detector's comment computes two poles of 8 ns and 1 % in ~60 ns. hk_dcd is not this block's; its
resistors (res_xhigh_po) and MOS capacitors at ss, 125 C are the likely cause, and the lead has it.

**Fix.** hk_dcc settles the largest steps longest: 8, 8, 7, 6, 5, 5, 4, 4 cycles before the strobe,
71 cycles a search (1.42 us of the 1.5 us). At 34 ns a step still leaves up to about an LSB; tracking
takes it out. tb_hk_dcc runs three searches on a plant with poles of 8 and 34 ns: within an LSB of
the ideal code after the search, on it or one above after 8 tracking decisions.
