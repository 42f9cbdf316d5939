# loop: Newton iterations at ff, -40 C

- Seen: the loop bench's open-loop deck (benches/loop_decks.py's loop_deck: every leaf on
  transistors, hk_ctrl in d_cosim, ff, -40 C, 1.89 V, band 7, code 774, cut to 30 ns, `rusage all`
  at its end; `ngspice -b base.sp`) took 18025 Newton iterations over 1613 time points (11 a point,
  122 rejected); the same deck at tt 6450 over 1293 (5 a point, 31 rejected), at ff and 27 C 7056.
  Solver settings did not move it (reltol 5e-3, vntol 1e-4 with abstol 1e-9, gear, gmin 1e-10,
  rshunt 1e9), nor did hk_dac as ideal sinks, nor removing the divider, the PFD and BBPD, or the
  output path (17000 to 20000 each). This is what "Newton at cold" in the note "loop: the bench at
  ff (-40 C) runs past R1's 23 minutes" measured.
- Bisection (commit 576537c's cells; every deck 30 ns, the loop's options and step ceiling):
  - hk_bias, hk_v2i, hk_dac and hk_vco_core alone with ff's code and band and the taps' loads:
    14132 iterations over 1458 points, 83 rejected; at tt 5279 over 1216, none rejected. The cost
    is in this deck.
  - without hk_vco_core's five dummy taps and xtan (the taps on a2n, b3p, b3n, b2p, b2n, whose
    outputs go nowhere, and ckn's): 5263 over 1216, none rejected, as at tt.
  - the taps kept, 5 fF on each dummy's output: 5760 over 1216, none rejected (16.4 s of analysis
    against 37.4 s); 1 fF: 13744 over 1458, 83 rejected, as without the load.
  - the whole deck with the dummies loaded: 10410 over 1396, 61 rejected. Removing the divider
    then left 11778; removing the output path (hk_dca, hk_outbuf, hk_dcd; ckp, ckn loaded by
    5 fF) 6917 over 1252, 7 rejected. The node left was hk_dca's input twin `ap` (not ckn): a
    dummy inverter that loads ckn as `an` loads ckp, its output unloaded. With 10 fF on it:
    7697 over 1346, 52 rejected; 5 fF: 7922.
- Cause: unloaded outputs. Each dummy's output is held by its own drains only; driven by a tap's
  driver (Wn 1, Wp 2) or the twin (Wn 1, Wp 2), it overshoots the rails by 0.11 V (the dummy taps
  in the VCO-only deck, against 0.08 V on the loaded taps). At ff -40 C, where the devices are fastest, these are the deck's stiffest
  nodes, and the deck needed twice the iterations a point and four times the rejected points;
  which iterations they took was not traced, only that loading these nodes and nothing else
  removes the excess. Nothing downstream reads them, so no function showed it.
- Fix: the dummies carry the load of what they stand for, as a dummy for matching should anyway.
  hk_vco_core: 5 fF (a DCA input) on dka, dbp, dbn, dbk, dbd. hk_dca: 15 fF on `ap`, what `an`
  drives (stage l1's 8 um pfet and 2 um nfet), so that ckn sees the same Miller load as ckp. The
  vco bench's stage bench gives its four taps the same 5 fF, as the ring's.
- Figures, the same 30 ns decks before (commit 576537c) and after (this change), each corner's at
  the band and code its fit chose (ff band 7, code 774; tt 27 C, 1.8 V, band 9, code 638; ss
  125 C, 1.71 V, band 11, code 687), before and after side by side at each corner so that both saw
  the same machine load (load average 4 to 6 on 8 cores: the times are not an idle machine's):

  | corner | iterations | time points | rejected | analysis time |
  |---|---|---|---|---|
  | ff, -40 C | 18025 -> 7542 | 1613 -> 1331 | 122 -> 45 | 102.8 -> 51.4 s |
  | tt, 27 C | 6450 -> 6070 | 1293 -> 1295 | 31 -> 33 | 53.2 -> 52.3 s |
  | ss, 125 C | 5856 -> 5647 | 1269 -> 1269 | 22 -> 22 | 48.8 -> 46.7 s |

  ff now takes 5.7 iterations a point against tt's 4.7. The ring's frequency on ckv over edges 11
  to 23 (14.5 to 29.5 ns): ff 800.07 -> 800.84 MHz (+0.10 %), tt 799.73 -> 799.78 MHz (+0.006 %).
  The loop bench fits its code at the corner on the same netlist, so its preset follows.
- The vco bench at ff (the corner the change touches most), before (576537c) and after:
  - 125 C, `signoff sim signoff/haakclk.toml vco --corner ff --at temp=125`: fmin 377.9 -> 376.7 MHz,
    fmax 1858 -> 1863 MHz, overlap 57.92 -> 58.02 %, law_error 27.69 -> 27.69 %, td 89.24 ->
    89.24 ps, ref_filter 33.35 kHz and mode_errors 0 both; power_800 3.058 -> 3.122 mW: the dummy
    loads' own C V^2 f (five times 5 fF at 1.89 V and 806 MHz is 0.07 mW), with hk_dca's 15 fF about
    0.1 mW in the loop deck.
  - -40 C: signoff stopped the after run at the bench's 4 minutes twice on this machine's load
    (load average 5 to 7), so before and after were run side by side with the same environment that signoff gives it
    (SIGNOFF_CORNER=ff, SIGNOFF_VDD=1.89, SIGNOFF_TEMP=-40, the corner's header and cells;
    `python3 benches/pll.py vco`). After: 273 s, fmin 260.8 MHz, fmax 1922 MHz, overlap 62.46 %,
    law_error 33.79 %, ref_filter 33.01 kHz, mode_errors 0, td 98.11 ps, power_800 2.826 mW. Before:
    its band deck ran past the bench's own 170 s and failed it; the 32 band runs at codes 0 and 1023
    that it had written read against the after run's, by the bench's own measure(): mean +0.02 %,
    within -0.48 % and +0.35 % but band 0 at code 0 (+0.89 %, 258.5 -> 260.8 MHz), signs mixed;
    the bench's runs are two measured periods long and read about 0.5 % apart with their length
    (note "vco bench: runs past their time"), so the ring's frequency has not moved beyond the
    bench's reading.
- The dca bench at ff (ideal clocks on ckp and ckn, so `ap`'s load is outside its path): signoff
  stopped it at its 2 minutes on the same load; its deck as signoff wrote it, run by hand with
  ngspice (106 s): range_lo 332.8 ps, range_hi 337.7 ps, step 3.1 ps, monotonic 1, duty at 128
  50.83 %, against 332.8, 337.4 and a step within 6 ps in the clean-clone CI run of b9969cd.
- Not run: the loop and model benches whole, the vco bench at tt and ss, the dca bench at tt and ss.
