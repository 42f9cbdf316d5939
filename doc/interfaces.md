# haakclk: block interfaces

The electrical contract between the leaves of `spice/`, the logic and the benches. Ports and
functions are those of the architecture (section 5); this page fixes what it leaves open:
directions of currents, senses, levels and the first-cut numbers each block is designed to.

## Conventions

- Supply `vdd` (1.8 V nominal, 1.71 to 1.89 V), ground `vss`. Ports in SPICE order, vdd and vss first.
- Digital levels are 0 and vdd. Every digital input of a leaf is a CMOS gate; every digital output
  drives at least 10 fF.
- Bias currents `ib*` are 20 uA each, sourced by hk_bias from vdd (PMOS mirror outputs) and sunk by an
  NMOS diode (gate tied to drain, source at vss) inside the receiving block. A receiving block mirrors
  that diode; it never draws more than the 20 uA from the port.
- Devices: sky130_fd_pr__nfet_01v8, pfet_01v8, res_high_po (and res_xhigh_po where a very large R is
  needed), cap_mim_m3_1; MOS capacitors from nfet_01v8 or pfet_01v8. No ideal element, B-source or
  XSPICE model inside a leaf. Bodies: nfet to vss, pfet to vdd (or to their own source only with a reason).
- Each device carries a short comment with the reason for its size, citing a point of
  `sizing/gmid.csv` (device, L, V_GS: gm/ID, ID/W) or `sizing/delay.csv` (kind, load, bias).

## Analog nodes

| node | between | sense and level |
|---|---|---|
| vcm | hk_bias → hk_lpf, hk_v2i, hk_bbpd | vdd/2 from a buffer that sinks and sources 100 uA |
| vp | hk_cp, hk_lpf, hk_v2i | rests at vcm; up raises vp, dn lowers it |
| ca, cb | hk_v2i, hk_dac → hk_vco_core | currents pulled out of the core by NMOS sinks (V2I and DAC); the core holds each node with a PMOS diode, at vdd − 0.34 V (hot) to vdd − 0.95 V (cold); the sinks work over that whole span |

## Tuning: C, the DAC and the proportional path

- C = I(ca) / (I(ca) + I(cb)). The total I(ca) + I(cb) = I_tot = 100 uA at tt and does not move with code or vp.
- hk_dac: `vdd vss ib t0 .. t14 b0 .. b5 ca cb byp`. It sinks 76 uA in all: 8 uA fixed into each of
  ca and cb, and 60 uA steered by the 10-bit code D (0 to 1023): D/1023 of it to ca, the rest to cb. Unary cells t0..t14 (each 64 LSB) and binary
  cells b0..b5 (1 to 32 LSB); a cell's input high steers its current to ca. D = 64·(number of t high) + b.
  The logic drives t as a thermometer: t_i = (D[9:6] > i).
- hk_v2i: `vdd vss ib vp vcm ca cb byp`. It has a 24 uA tail, split equally at vp = vcm (12 uA into each of ca and cb), steering
  +30 uA/V to ca (and −30 uA/V from cb) for vp above vcm, linear over vcm ± 0.3 V.
- Both low-pass their ib's mirror gate line, near 7 kHz (R24): hk_dac by a resistor into its cells'
  gates, hk_v2i by a resistor and a MIM capacitor. byp high closes a switch across each resistor;
  hk_afe wires both to vco_byp, as hk_vco_core's.
- So with vp at vcm: C = 0.2 at D = 0, 0.5 at D = 512 (511.5), 0.8 at D = 1023; dC/dvp = 0.30 /V.
- A higher C is a higher frequency (architecture section 2). up (ref leads fb) raises vp, raises C and
  the frequency: the proportional path is negative feedback.

## VCO core

- hk_vco_core: `vdd vss ib ca cb band0 band1 band2 band3 ckp ckn ck byp`. band = 8·band3 + 4·band2 + 2·band1 + band0;
  a higher band is a higher current in every stage and a higher frequency.
- ib is ib_vco (20 uA, PTAT and CTAT mixed in hk_bias), low-passed inside the core (corner ≤ 50 kHz, R8)
  before it biases the inverters. ca and cb are not filtered: they carry the loop's proportional path.
- ckp, ckn: ring A's two outputs, buffered by tap inverters, rail to rail, to hk_dca. ck: a third tap
  buffer, rail to rail, to hk_presc. Ring B carries the same loads as ring A (dummy taps).
- Targets on the schematic with wire loads (architecture section 2): at every corner and at −40 and
  125 °C, band 0 at D = 0 ≤ 450 MHz and band 15 at D = 1023 ≥ 1000 MHz; at C = 0.5 the bands reach
  ≥ 840 MHz and ≤ 475 MHz. At tt, band 8 and D = 512 is near 615 MHz (vco bench, 2026-12-22).

## Loop

- hk_pfd: `vdd vss en ref fb up upb dn dnb`. up is high while ref leads fb, dn while fb leads ref;
  upb and dnb are their complements. en low holds both flip-flops in reset: up = dn = 0.
- hk_cp: `vdd vss ib up upb dn dnb vp`. I_cp = 80 uA (4 × ib), sourced into vp while up, sunk while dn.
- hk_lpf: `vp vcm`. R = 5 kΩ res_high_po in parallel with C2 = 1 pF cap_mim_m3_1.
- hk_bbpd: `vdd vss ref fb vcm early`. On each rising edge of ref it decides whether fb is above vcm;
  early = 1 when fb was already high (fb's rising edge came first: the VCO is ahead), held until the next
  decision, valid within 2 ns of ref's edge.
- hk_ctrl registers early on the next rising edge of clk_ref, one cycle after the BBPD decided
  (architecture section 3). early = 1 lowers the DAC code.

## Divider

- hk_presc: `vdd vss ck mc q`. TSPC ÷2/3: q has one rising edge every 2 ck cycles, every 3 while mc = 1.
- hk_scount: `vdd vss q ld s mc`. s is latched at ld; mc is high for S = s prescaler cycles after ld.
- hk_pcount: `vdd vss q p0 p1 ld fb`. P = 5 + p (p = 2·p1 + p0, latched at ld) prescaler cycles a period;
  ld pulses once a period; fb is high ⌊N/2⌋ ± 1 VCO cycles, its rising edge retimed. N = 2P + S.
- div_p and div_s of hk_ctrl: N = 10..16 → p = ⌊N/2⌋ − 5, s = N mod 2.

## Output

- hk_dca: `vdd vss ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 ck`. Differential to single-ended, then a duty adjuster.
  d7..d6 coarse, d5..d0 fine, offset binary: code 128 leaves the duty as it is, a higher code lengthens
  the high phase. Range ≥ ±300 ps at ff −40 °C, step ≤ 6 ps at ss 125 °C (R6).
- hk_outbuf: `vdd vss in out`, tapered, drives 250 fF with edges ≤ 150 ps at ss.
- hk_dcd: `vdd vss clkout clk cmp`. RC average of clkout against vdd/2 from its own divider, a
  comparator clocked on clk's rising edge; cmp = 1 when the duty is above 50 %.

## Logic (hk_ctrl, clocked by ref)

bias_en → hk_bias.en; prop_en → hk_pfd.en; band[3:0]; dac_t[14:0] → t0..t14; dac_b[5:0] → b0..b5;
div_p[1:0] → p0, p1; div_s → s; dcc[7:0] → d0..d7; dcd_clk → hk_dcd.clk; lock, lol; vco_byp → the switches
across the reference filters' resistors of hk_vco_core, hk_dac and hk_v2i (1 = closed, the filters
bypassed).

One clock (clk_ref), synchronous active-low reset. early is sampled on clk_ref's falling edge, half a
cycle after the BBPD decided (R14), and the accumulator and the DAC outputs follow on the next rising
edge: one reference cycle from the decision to the DAC.

### Registers (APB3, paddr[3:0], 8-bit data)

pready is always 1; pslverr marks a refused write, which changes nothing. A write takes effect on the
edge that ends its access phase; what it drives follows one edge later.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | RW | 0x0E | [0] enable [1] auto band: 1 runs calibration (band search, DAC MSB search) after the bias wait; 0 takes BAND and the DAC/FRAC preset from the registers (the benches' warm start) [2] relock on loss [3] DCC enable: the duty search after each lock, then tracking (hk_dcc); 0 gives dcc the DCC register [4] open loop (also the DCC register) (band and DAC from the registers, proportional and integral paths off); [7:5] read 0 |
| 0x1 | NDIV | RW | 16 | N, 10..16; any other value is refused |
| 0x2 | BAND | RW | 8 | [3:0] band override |
| 0x3 | DACH | RW | 0x02 | [1:0] D[9:8]; taken with the next DACL write |
| 0x4 | DACL | RW | 0x00 | [7:0] D[7:0]; writing it presets the accumulator to {DACH, DACL} + FRAC/256 and clears the sigma-delta |
| 0x5 | DCC | RW | 0x80 | duty-corrector code (offset binary, 128 leaves the duty as it is) while DCC is off or in open loop, and with DCC on until the first lock |
| 0x6 | GEAR | RW | 0x02 | [3:0] k, the tracking step k/1024 LSB; [5:4] start: 0 the acquisition ladder from its top, 1 the tracking ladder from its bottom (warm start), 2 hold, 3 tracking at k/1024 with no ladder rise (tests only); [7:6] read 0. A write restarts the ladder at its start |
| 0x7 | STATUS | RO | | [0] lock [1] loss of lock (sticky) [2] bias_en [3] prop_en [6:4] state [7] calibration error |
| 0x8 | BANDRB | RO | | [3:0] band applied now |
| 0x9 | CODEH | RO | | [1:0] D[9:8] now; the read takes a snapshot of D[7:0] |
| 0xA | CODEL | RO | | D[7:0] as of the last CODEH read |
| 0xB | DCCRB | RO | | duty-corrector code applied now (the register's or the search's) |
| 0xC | FRAC | RW | 0x00 | the accumulator's fraction, acc[11:4] (1/256 LSB); taken with the next DACL write (write FRAC, then DACH, DACL) |
| 0xD | LADDER | RO | | [2:0] the ladder level now (0 = tracking bottom) |
| 0xF | ID | RO | 0x12 | block 1 (clock generator), revision 2 |

Other addresses read 0; a write to a read-only or unused address is refused.

STATUS state: 0 off, 1 bias wait, 2 band search, 3 DAC MSB search, 4 loop closed, 5 open loop,
6 calibration error. Loss of lock (STATUS[1], lol) stays set until enable is cleared or a reset.

### Sequence (hk_seq) and calibration (hk_cal)

Enable → bias wait, 64 cycles, bias_en = 1 and vco_byp = 1 → with auto band: band search, then DAC
MSB search, vco_byp still 1 and prop_en 0 → vco_byp = 0, prop_en = 1, the integral path from the GEAR
start. Without auto band the bias wait is followed at once by the loop, the accumulator preset from
DAC and FRAC. Open loop (CTRL[4]) goes from the bias wait to state 5 (D follows DAC and FRAC, prop_en 0);
clearing it closes the loop with no new preset. Every output into the front end is a flop. With DCC on, each
rise of lock starts the duty corrector's search (1.42 us), then its tracking (hk_dcc, below); STATUS has
no bit for the search's end, which comes 72 cycles (1.44 us) after lock rises.

Each search step sets its trial, waits 8 cycles, then counts fb's rising edges over 64 cycles; the
target is 64 (f = N·f_ref). The band search, at D = 512, is binary over the 4 band bits and keeps the
highest band that counts below 64. The DAC search, in that band, is binary over D[9:6] (D = 64·m) and
keeps the highest m that counts below 64; the code is then 64·m + 32, half an MSB step above. m = 15
(the target above the DAC's reach) or m = 0 (below it) ends in state 6 with STATUS[7] = 1, prop_en 0
and no lock, until enable is cleared or NDIV is written. An accepted NDIV write, and a loss of lock with
relock on loss (CTRL[2]), return the sequence to the bias wait, so calibration runs again.

fb is counted in its own domain (hk_sync): an 8-bit Gray counter clocked by fb, read in clk_ref's domain
through two flops and turned back to binary. The fb domain is cleared while bias_en is low. cmp, hk_dcd's
decision, passes two flops of clk_ref's domain there too.

### Lock (hk_lock)

The detector runs while the loop is closed, in windows of 32 cycles. A window is good when fb counted
31 to 33 edges, the ladder was at level 0 and tracking throughout, each BBPD sign came at least 4 times,
and D stayed within 32..991. lock rises at the end of the fourth good window in a row. There is no limit
on a run of equal decisions: the sign count already bounds a run to 28, and a settled loop of 0.5 to
0.7 MHz holds one sign for 15 to 30 cycles, so a limit of 16 refused some 40 % of its windows (the
design review, R22; doc/notes/rtl-lock-run-limit.md). Once set it holds until a loss: fb counting 62 or fewer, or 66
or more, edges in a 64-cycle window; D at 0 or 1023 for 16 cycles; the ladder at level 7 for 256
cycles; or the watchdog. Level 7 is the acquisition ramp's top, never reached while tracking: a ±5 %
supply step (about 93 LSB) needs some 370 cycles at the tracking top (2, 1/4), so a 256-cycle rule
on that level would itself declare the loss that R19 rules out.

The watchdog runs on fb: it watches ref divided by 8 through two flops and, after 16 fb cycles with no
change, clears lock at once (lock is the detector's flop and the watchdog's, no clk_ref needed). When
ref returns, clk_ref's side sees the watchdog's flag and declares a loss.

A lock on fb's falling edge reads lock = 1 too: with the BBPD's sign inverted the integral path settles
where fb's falling edge meets ref's, some 10 ns off, held by the proportional path. The detector cannot
tell it from the logic's inputs; the static phase error shows it (doc/notes/rtl-lock-falling-edge.md).

### Duty corrector (hk_dcc, architecture sections 4 and 6)

hk_dcc drives dcc[7:0] and dcd_clk. Bypassed (CTRL[3] DCC enable clear, or open loop CTRL[4]) it
gives dcc the DCC register, one edge after the write, and dcd_clk stays low. With DCC on, dcc is the
register until lock rises; each rise of lock (after calibration, or after a relock) starts a search,
and so does leaving the bypass while locked. While lock is low after a search, dcc holds and dcd_clk
stays low.

A step: dcc changes on a clk_ref edge; dcd_clk is high for one cycle from the S-th edge after it, while
hk_dcd's average settles; cmp passes hk_sync's two flops; the edge S + 3 acts on it. cmp = 1 (duty above 50 %)
lowers the code, which shortens the high phase (hk_dca).

- Search: a binary search MSB first from 128: bit 7 set; each step clears the bit under trial if
  cmp = 1 and sets the next; 8 steps with S = 8, 8, 7, 6, 5, 5, 4, 4 (the largest steps settle
  longest: hk_dcd's average showed a ~34 ns time constant at ss, 125 C, doc/notes/dcc-dcd-settling.md),
  71 cycles (1.42 us, within the 1.5 us of architecture section 4). It ends on the highest code with
  cmp = 0 (duty just at or below 50 %; 0 if every code reads 1, 255 if none), or, where the average
  settles that slowly, within about an LSB of it, which tracking takes out.
- Tracking: a decision every 16 cycles (S = 13). Two equal decisions in a
  row move the code by 1, never past 0 or 255. A move back to the code just left (the 50 % point lies
  between the two) parks the code there.
- Parked (the guard against dithering on one LSB): the decisions that point to the other code are
  expected and only counted; after 64 of them (20 us) one probe moves there for one decision, and
  comes back at once if that decision points back. Two decisions in a row that point away from the
  other code (the duty has drifted) resume tracking, as does a probe whose decision points onward.

### Co-simulation wrapper (model/cosim/hk_ctrl_cosim.sv)

hk_ctrl in ngspice's d_cosim (Icarus Verilog through ivlng), for the loop and model benches.
d_cosim maps the top module's ports in declaration order, inputs first, then outputs; a vector port's
most significant bit first:

- in (5): clk_ref rst_n fb early cmp
- out (45): bias_en prop_en band3..band0 t14..t0 b5..b0 p1 p0 s d7..d0 dcd_clk lock lol vco_byp lvl2..lvl0

lvl is hk_integ's ladder level, taken by a hierarchical reference (it is not a port of hk_ctrl).

The bench writes hk_ctrl_init.vh into its run folder, one APB write a line
(`` `HK_WRITE(4'h1, 8'd16) ``, from a dict by model/cosim/cosim.py's write_init()). The wrapper makes them
as APB3 transfers at t = 0 on its own 50 GHz boot clock: two boot cycles of reset; the writes in order
(a refused one is printed as "hk_ctrl_cosim: ERROR write ... refused" and counted); then, if CTRL is
enabled without auto band and not in open loop, GEAR's start is set to hold, the bias wait runs out on
the boot clock until prop_en = 1, GEAR is written back and one more boot edge restarts the ladder, so
the integral path starts from the preset, its ladder at the GEAR start, on the first ref edge. With
auto band the bias wait and the searches run on clk_ref, since calibration counts fb. A line
`` `HK_DELAY(ps) `` stops the boot clock that long between two writes (cosim.py's close_after_ps: the
VCO settles open loop, then a CTRL write closes the loop). Hand-over to clk_ref and rst_n happens while
clk_ref is low; the wrapper prints "hk_ctrl_cosim: boot done at <t> ps, <n> writes, <e> refused". The
boot takes under 3 ns for ten writes: the deck's first rising ref edge comes at 5 ns or later, with
rst_n high. A later rising edge of rst_n is followed by the same writes, on clk_ref.

vco_byp is 1 only in the bias wait and the searches; a warm start runs the bias wait on the boot clock,
so a bench that wants the bypass closed for its first 100 ns (R13) drives the switch itself, mapping
vco_byp elsewhere through netlist()'s nodes.

Compile into the run folder RUN (cosim.py's compile(); the wrapper first, for its timescale; the
behavioural front end and hk_pll are left out):

    iverilog -g2012 -s hk_ctrl_cosim -I RUN -o RUN/hk_ctrl_cosim.vvp model/cosim/hk_ctrl_cosim.sv \
        rtl/hk_cal.sv rtl/hk_ctrl.sv rtl/hk_integ.sv rtl/hk_lock.sv rtl/hk_regs.sv rtl/hk_seq.sv rtl/hk_sync.sv

and in the deck, with RUN as ngspice's working directory:
`.model hk_logic d_cosim simulation="ivlng" sim_args=["hk_ctrl_cosim.vvp"] delay=10p`.

The dcc bench runs hk_dcc alone with cmp's synchroniser (model/cosim/hk_dcc_cosim.sv: DCC on, override 128): in (4) clk_ref
rst_n run cmp, where run stands for lock; out (10) d7..d0 dcd_clk srch, srch high while the search
runs (a hierarchical reference). Compiled by benches/dcc_bench.py into the run folder:
`iverilog -g2012 -s hk_dcc_cosim -o RUN/hk_dcc_cosim.vvp model/cosim/hk_dcc_cosim.sv rtl/hk_dcc.sv rtl/hk_sync.sv`.

### SoC top and behavioural front end

rtl/hk_pll.sv is the SoC-facing top: hk_ctrl and hk_afe, the analog front end of spice/hk_afe.spice
on its ports (plus vco_byp, the bypass switch's control). For simulation hk_afe is rtl/hk_afe_model.sv
(not synthesised): the VCO law f(band, D) is the table tests/cases/vco_table_tt.hex, made by
rtl/tests/make_vco_table.py from the vco bench's vco_tuning.csv; the proportional path moves the code
by ±204.6 LSB while up or dn is high (I_cp·R·dC/dvp = 0.12 of C); the supply moves it by 1033 LSB a
volt (93 LSB for 5 %); the bias filter starts 1 % slow and settles with 3.2 µs, 50 ns while bypassed;
each VCO half period has 0.5 ps rms of white jitter (seeded); the divider and the BBPD are ideal, with
150 ps and 400 ps of delay. The table is read from the repository's folder (HK_ROOT, which
rtl/tests/run.py defines); a missing table stops the simulation.

### Integral path (hk_integ, architecture section 3)

The accumulator acc has 10 integer and 12 fraction bits, in DAC LSB, and saturates at both ends. Each
cycle with the loop closed, with e = +1 when early = 0 (the VCO is late) and −1 when early = 1:
acc ← acc + e·s, and the code is D = ΣΔ(acc + e·P), clamped to 0..1023. The sigma-delta is MASH 1-1 on
the fraction: D = int + c1 + c2 − c2⁻¹, within int − 1 .. int + 2; its mean over 4096 cycles is the
accumulator's within 1/4096 LSB (doc/notes/rtl-sigma-delta-tone.md). The DAC's inputs are registered: t_i = (D[9:6] > i), b = D[5:0].

| level | s (LSB) | P acquiring | P tracking |
|---|---|---|---|
| 7 | 1 | 2 | |
| 6 | 1/2 | 1 | |
| 5 | 1/4 | 1/2 | 2 |
| 4 | 1/8 | 1/4 | 1 |
| 3 | 1/16 | 1/8 | 1/2 |
| 2 | 1/32 | 1/16 | 1/4 |
| 1 | 1/64 | 1/32 | 1/8 |
| 0 | k/1024 | 0 | 0 |

Acquiring (start 0) begins at level 7 with a hold of 32 cycles, in which the accumulator takes no step
while the proportional path pulls the phase within fb's high time; then a reversal of the sign after
at least 8 cycles at a level drops one level. Once level 0 is reached the ladder is tracking: each reversal drops one level; 64 equal
decisions in a row leave the bottom and 32 raise each level above it, up to level 5, (P, s) = (2, 1/4).
The settled loop's limit cycle holds one sign for 15 to 30 cycles, so at 32 the bottom was left in lock
(doc/notes/rtl-ladder-bottom.md). While acquiring, 32 equal decisions
also raise one level, up to 7. P is twice s while acquiring, a ramp that halves; tracking keeps P at 8s
to damp the 17 cycles of the loop's latency. Levels 6 and 7 are reached only while acquiring.
