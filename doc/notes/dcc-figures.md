# dcc: the duty corrector's figures

Runs of the dcc bench (benches/dcc_bench.py, hk_dca, hk_outbuf into 250 fF and hk_dcd on schematics,
hk_dcc and cmp's synchroniser in d_cosim), two at a time beside the other workers' runs, 2026-12-24:

    signoff sim signoff/haakclk.toml dcc --corner tt,ss,ff --samples 0 -j 2 --out build/dcc_rows
    signoff sim signoff/haakclk.toml dcc --corner tt --samples 20 --at duty_in=40 --at fclk_mhz=800 -j 1 --out build/dcc_mm40
    signoff sim signoff/haakclk.toml dcc --corner tt --samples 20 --at duty_in=60 --at fclk_mhz=800 -j 1 --out build/dcc_mm60
    python3 tools/plot_duty.py doc/plots/duty.png "TITLE" build/dcc_rows/spec/dcc build/dcc_mm40/spec/dcc build/dcc_mm60/spec/dcc --table

The corners ran at commit 707b260; the mismatch runs started at commits 707b260 to 04e4047, whose logic
differs only in where cmp's two flops sit (hk_dcc, then hk_sync), with the same timing. `make dcc-plot`
makes the same runs in two commands.

- Row duty (48 to 52 %, every corner, input 40, 50, 60 %, 500 and 800 MHz): 18 values from 49.75
  (ss, 40 %, 500 MHz) to 50.33 % (ff, 60 %, 800 MHz), every one met.
- Row duty_mismatch (48 to 52 %, every sample, tt, 800 MHz): input 40 %: 20 samples from 49.72 to
  50.85 % (mean 50.18, sigma 0.30), codes 156 to 190; input 60 %: 49.65 to 50.63 % (mean 50.10,
  sigma 0.29), codes 62 to 99. Every sample met.
- The search took 1.42 us in every run (the lock input's edge to the search's end).
- The code used most of its range at ff, 500 MHz: 204 for 40 % and 32 for 60 % (R6's range ends at
  0 and 255).
- Run time: 88 to 122 s at 500 MHz, 124 to 186 s at 800 MHz (doc/notes/dcc-run-time.md).

duty % is clkout's duty at vdd/2 over the last 64 periods of the run, one clk_ref cycle after the
first tracking decision; ckp duty % is what hk_dca received from the tap copy.

| corner | input % | MHz | sample | duty % | code | search us | ckp duty % | run s |
|---|---|---|---|---|---|---|---|---|
| ff | 40 | 500 |  | 50.15 | 204 | 1.42 | 40.41 | 122 |
| ff | 50 | 500 |  | 50.00 | 119 | 1.42 | 50.40 | 108 |
| ff | 60 | 500 |  | 50.09 | 32 | 1.42 | 60.40 | 122 |
| ff | 40 | 800 |  | 50.06 | 175 | 1.42 | 40.65 | 144 |
| ff | 50 | 800 |  | 50.22 | 122 | 1.42 | 50.64 | 160 |
| ff | 60 | 800 |  | 50.33 | 70 | 1.42 | 60.74 | 166 |
| ss | 40 | 500 |  | 49.75 | 184 | 1.42 | 39.91 | 97 |
| ss | 50 | 500 |  | 50.06 | 126 | 1.42 | 49.86 | 97 |
| ss | 60 | 500 |  | 50.11 | 66 | 1.42 | 59.85 | 88 |
| ss | 40 | 800 |  | 50.21 | 171 | 1.42 | 39.92 | 138 |
| ss | 50 | 800 |  | 49.95 | 131 | 1.42 | 49.84 | 128 |
| ss | 60 | 800 |  | 50.25 | 92 | 1.42 | 59.92 | 124 |
| tt | 40 | 500 |  | 49.82 | 192 | 1.42 | 40.15 | 114 |
| tt | 50 | 500 |  | 49.97 | 122 | 1.42 | 50.17 | 106 |
| tt | 60 | 500 |  | 49.90 | 59 | 1.42 | 60.20 | 114 |
| tt | 40 | 800 |  | 50.16 | 173 | 1.42 | 40.48 | 139 |
| tt | 50 | 800 |  | 50.03 | 128 | 1.42 | 50.48 | 143 |
| tt | 60 | 800 |  | 50.00 | 81 | 1.42 | 60.48 | 143 |
| tt | 40 | 800 | 1 | 50.18 | 156 | 1.42 | 40.88 | 138 |
| tt | 40 | 800 | 2 | 50.34 | 174 | 1.42 | 40.24 | 163 |
| tt | 40 | 800 | 3 | 49.92 | 166 | 1.42 | 40.64 | 158 |
| tt | 40 | 800 | 4 | 50.07 | 175 | 1.42 | 40.24 | 137 |
| tt | 40 | 800 | 5 | 49.72 | 170 | 1.42 | 40.32 | 135 |
| tt | 40 | 800 | 6 | 50.55 | 167 | 1.42 | 40.40 | 167 |
| tt | 40 | 800 | 7 | 49.94 | 179 | 1.42 | 39.84 | 161 |
| tt | 40 | 800 | 8 | 49.86 | 170 | 1.42 | 40.40 | 137 |
| tt | 40 | 800 | 9 | 50.32 | 174 | 1.42 | 40.56 | 140 |
| tt | 40 | 800 | 10 | 49.85 | 162 | 1.42 | 40.72 | 151 |
| tt | 40 | 800 | 11 | 50.32 | 177 | 1.42 | 40.24 | 155 |
| tt | 40 | 800 | 12 | 50.10 | 163 | 1.42 | 40.88 | 148 |
| tt | 40 | 800 | 13 | 50.85 | 171 | 1.42 | 40.56 | 156 |
| tt | 40 | 800 | 14 | 50.41 | 169 | 1.42 | 40.56 | 173 |
| tt | 40 | 800 | 15 | 50.41 | 190 | 1.42 | 40.08 | 173 |
| tt | 40 | 800 | 16 | 49.85 | 170 | 1.42 | 40.72 | 173 |
| tt | 40 | 800 | 17 | 50.11 | 179 | 1.42 | 40.00 | 182 |
| tt | 40 | 800 | 18 | 50.40 | 171 | 1.42 | 41.04 | 163 |
| tt | 40 | 800 | 19 | 50.53 | 180 | 1.42 | 40.80 | 158 |
| tt | 40 | 800 | 20 | 49.81 | 184 | 1.42 | 40.88 | 181 |
| tt | 60 | 800 | 1 | 50.19 | 62 | 1.42 | 60.88 | 133 |
| tt | 60 | 800 | 2 | 50.42 | 80 | 1.42 | 60.24 | 183 |
| tt | 60 | 800 | 3 | 49.79 | 74 | 1.42 | 60.64 | 159 |
| tt | 60 | 800 | 4 | 49.77 | 82 | 1.42 | 60.24 | 136 |
| tt | 60 | 800 | 5 | 49.65 | 76 | 1.42 | 60.32 | 145 |
| tt | 60 | 800 | 6 | 50.30 | 74 | 1.42 | 60.40 | 165 |
| tt | 60 | 800 | 7 | 50.00 | 86 | 1.42 | 59.84 | 140 |
| tt | 60 | 800 | 8 | 49.70 | 78 | 1.42 | 60.40 | 140 |
| tt | 60 | 800 | 9 | 50.41 | 84 | 1.42 | 60.56 | 140 |
| tt | 60 | 800 | 10 | 49.95 | 69 | 1.42 | 60.72 | 143 |
| tt | 60 | 800 | 11 | 50.32 | 85 | 1.42 | 60.24 | 148 |
| tt | 60 | 800 | 12 | 49.95 | 68 | 1.42 | 60.88 | 138 |
| tt | 60 | 800 | 13 | 50.63 | 79 | 1.42 | 60.56 | 142 |
| tt | 60 | 800 | 14 | 50.49 | 77 | 1.42 | 60.56 | 168 |
| tt | 60 | 800 | 15 | 50.08 | 99 | 1.42 | 60.08 | 176 |
| tt | 60 | 800 | 16 | 49.84 | 78 | 1.42 | 60.72 | 162 |
| tt | 60 | 800 | 17 | 50.01 | 86 | 1.42 | 60.00 | 186 |
| tt | 60 | 800 | 18 | 50.22 | 79 | 1.42 | 61.04 | 162 |
| tt | 60 | 800 | 19 | 50.40 | 88 | 1.42 | 60.80 | 147 |
| tt | 60 | 800 | 20 | 49.92 | 91 | 1.42 | 60.88 | 175 |
