# haakclk: 500 to 800 MHz clock generator, SKY130, 1.8 V

haakclk multiplies a 50 MHz reference by an integer N of 10 to 16 to a duty-corrected CMOS clock of
500 to 800 MHz for a low-power system on chip. It is a hybrid PLL: an analog proportional path (PFD,
charge pump, R‖C filter, V-to-I converter) and a digital integral path (bang-bang phase detector,
accumulator with a gear ladder, MASH 1-1 sigma-delta, 10-bit current DAC) both steer the mixing ratio
C of a VCO made of two identical three-stage multiplexer rings ("A Novel 2GHz-Range Fully Differential
GaAs MESFET Phase-Locked Loops", section VCO). After reset it calibrates itself (band search, then the
DAC's MSB search), closes the loop, acquires through the gear ladder, declares lock and trims the
output's duty cycle to 50 %.

- Output 500 to 800 MHz from a 50 MHz reference, N = 10 to 16, integer-N.
- Self-calibrating: 16 VCO bands and a 10-bit DAC searched from the fb count, no trim at test.
- Lock and loss-of-lock flags, a reference watchdog, optional relock on loss.
- Duty-cycle corrector: an 8-bit delay code closed on a duty detector (binary search, then ±1).
- APB3 register interface on the reference clock; open-loop and override modes for test.
- One supply, 1.8 V ±5 %, −40 to 125 °C.

## Block diagram

```
ref ─┬─────────────► hk_pfd ─up,dn─► hk_cp ─► vp ─┬─ hk_lpf: R ‖ C2 to vcm
     │        en ───────┘▲                        └─► hk_v2i ─────────────┐ ca,cb (proportional)
     ├─► hk_bbpd ─early──┼─► hk_ctrl (SystemVerilog, clk = ref) ─t,b─► hk_dac ─┤ ca,cb (integral)
     │       ▲           │      │ band[3:0] ────────────────────────────────┤
     │       │ fb        │      │ p[1:0], s                                 ▼
     │   fb ─┴───────────┴─ hk_pcount, hk_scount ◄─ q ─ hk_presc ◄─ ck ─ hk_vco_core
     │                                  ▲ mc                              │ ckp,ckn
     │                                                                    ▼
     │            hk_ctrl ◄─ cmp ─ hk_dcd ◄─ clkout ◄─ hk_outbuf ◄─ ck ─ hk_dca ◄─ dcc[7:0] ─ hk_ctrl
     └ hk_bias: currents to each block from one bias core; buffered vcm (vdd/2)
```

ref and fb reach both detectors through alike input buffers (hk_inbuf). The divider is a dual-modulus
prescaler with a program and a swallow counter: N = 2 (5 + p) + s.

## Pins

The SoC-facing top is rtl/hk_pll.sv: hk_ctrl (synthesised logic) and hk_afe (the analog front end,
spice/hk_afe.spice).

| pin | dir | description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 %, one domain for the analog front end and the logic |
| clk_ref | in | 50 MHz reference, CMOS levels; also the logic's clock |
| rst_n | in | synchronous active-low reset of the logic; the front end is off while bias_en is low |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | APB3 slave on clk_ref |
| prdata[7:0], pready, pslverr | out | APB3 read data; pready is always 1; pslverr marks a refused write |
| clkout | out | the duty-corrected clock, 500 to 800 MHz, into up to 250 fF |
| lock | out | high from the fourth good 32-cycle window in a row until a loss |
| lol | out | loss of lock, sticky until enable is cleared or a reset |

## Registers

The register map, the sequence and the lock rule are in doc/interfaces.md (Logic: Registers, Sequence,
Lock). The registers a user writes:

| addr | name | use |
|---|---|---|
| 0x0 | CTRL | [0] enable, [1] auto band (calibrate after the bias wait), [2] relock on loss, [3] duty corrector on, [4] open loop; reset 0x0E |
| 0x1 | NDIV | N, 10 to 16; another value is refused and a new N restarts calibration |
| 0x7 | STATUS | [0] lock, [1] loss of lock (sticky), [6:4] state, [7] calibration error |
| 0x2 to 0x6, 0xC | BAND, DACH, DACL, DCC, GEAR, FRAC | overrides and presets for test and warm start |
| 0x8 to 0xB, 0xD, 0xF | BANDRB, CODEH, CODEL, DCCRB, LADDER, ID | read-back |

To start: reset, write NDIV, write CTRL = 0x0F (enable, auto band, relock, duty corrector), then wait
for STATUS[0] or the lock pin.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| junction temperature | −40 | 27 | 125 | °C |
| reference frequency | | 50 | | MHz |
| N | 10 | | 16 | |
| output frequency | 500 | | 800 | MHz |
| clkout load | | | 250 | fF |

The specification's three corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors
high), ff (1.89 V, −40 °C, resistors and capacitors low); the VCO's rows also at −40 and 125 °C at each.

## Figures

Every figure below comes from signoff's run of the project (`make test`, the command of CI), at the
corners each row names. Source: "extracted core" is the drawn VCO core's C-only extraction
(layout/hk_vco_core.py, Magic) with the other blocks' schematics; "schematic" is a leaf's transistor
netlist alone; "model" is the behavioural loop built on the blocks' measurements at that corner
(model/hk_model.spice); "RTL" is the logic's SystemVerilog; "routed logic" is the logic after the
OpenROAD flow.

<!-- figures: begin -->

Generated by tools/results.py from the clean-clone CI run of 03fd538 (`bash .ci/run`, 94 minutes, SIGNOFF OPEN haakclk and SIGNOFF PASS hk_vco_core), 2026-12-25. The worst value at each corner over the conditions that each row names (temperature, N, input); '(not met)' marks a value outside the limit.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low | ≤ 500 MHz | 182.5 | 141.5 | 284.2 | extracted core |
| range_high | ≥ 800 MHz | 1029 | 826.5 | 1315 | extracted core |
| band_overlap | ≥ 10 % | 58.65 | 58.79 | 58.66 | extracted core |
| tuning_law | reported % | 47.8 | 46.87 | 47.31 | extracted core |
| bandwidth | 0.5 to 2 | — | — | — | not met at ff, N = 10, C = 0.5 (0.494 MHz fitted, 0.486 MHz from H(s)); no value elsewhere |
| peaking | ≤ 3 | — | — | — | not measured (signoff/pending) |
| damping | 0.7 to 1.4 | — | — | — | not measured (its bench's log) |
| jitter | ≤ 15 ps | 27.68 (not met) | 16.72 (not met) | 48 (not met) | model (extracted core's measurements) |
| jitter_stretch | ≤ 12 ps | 27.68 (not met) | 16.72 (not met) | 48 (not met) | model (extracted core's measurements) |
| lock_time | ≤ 40 us | 19.89 | 20.53 | 23.73 | model (extracted core's measurements) |
| lock_typ | ≥ 1  | 1 | — | — | extracted core, schematics, RTL |
| lock | ≥ 1  | 1 | 1 | 1 | extracted core, schematics, RTL |
| phase_error | ≤ 100 ps | 13.73 | 22.2 | 6.549 | extracted core, schematics, RTL |
| spur | ≤ -35 dBc | -57.13 | -79.17 | -66.05 | extracted core, schematics, RTL |
| step_match | ≤ 20 % | 8.356 | 15.57 | 15.78 | extracted core, schematics, RTL |
| power | ≤ 14 mW | 5.947 | — | — | extracted core, schematics, RTL |
| power_stretch | ≤ 10 mW | 5.947 | — | — | extracted core, schematics, RTL |
| duty | 48 to 52 % | 49.81 | 49.75 | 50.33 | schematics, RTL |
| duty_mismatch | 48 to 52 % | 50.85 | — | — | schematics, RTL |
| dead_zone | ≤ 16 ps | 0 | 0 | 0 | schematic |
| logic_tests | ≤ 0  | 0 | — | — | RTL |
| setup_slack | ≥ 0 ns | 1.211 | — | — | routed logic |
| hold_slack | ≥ 0 ns | 0.1551 | — | — | routed logic |
| logic_drc | ≤ 0  | 0 | — | — | routed logic |
| logic_lvs | ≤ 0  | 0 | — | — | routed logic |
| logic_power | reported mW | 1.89 | — | — | routed logic |
| r2_en_low | ≤ 0  | 0 | 0 | 0 | schematic |
| cp_mismatch | ≤ 5 % | 1.884 | — | — | schematic |
| cp_current | 72 to 88 uA | 79.73 | 79.67 | 79.92 | schematic |
| r6_dca_range_lo | ≥ 300 ps | 409.2 | 503.6 | 332.7 | schematic |
| r6_dca_range_hi | ≥ 300 ps | 425.2 | 543.9 | 337.5 | schematic |
| r6_dca_step | ≤ 6 ps | 3.91 | 4.85 | 3 | schematic |
| dca_monotonic | ≥ 1  | 1 | 1 | 1 | schematic |
| dcd_error | -1 to 1 % | 0.0234 | 0.0078 | 0.0234 | schematic |
| dac_dnl | ≤ 0.5 LSB | 0.03642 | 0.04111 | 0.05934 | schematic |
| dac_monotonic | ≥ 1  | 1 | 1 | 1 | schematic |
| dac_sum | ≤ 0.5 % | 0.3123 | 0.2336 | 0.4067 | schematic |
| bbpd_aperture | ≤ 15 ps | 0.05 | 5.2 | 0.35 | schematic |
| bbpd_resolve | ≤ 2 ns | 0.4566 | 0.6102 | 0.3337 | schematic |
| bias_startup | ≤ 1 us | 0.4759 | 0.7529 | 0.3294 | schematic |
| bias_power | ≤ 0.3 mW | 0.2286 | 0.1992 | 0.2699 | schematic |
| bias_vcm | ≤ 20 mV | 17.24 | 17.41 | 16.92 | schematic |
| r10_divider | ≤ 0  | 0 | 0 | 0 | schematic |
| divider_periods | ≥ 14  | 55 | 56 | 56 | schematic |
| presc_fmax | ≥ 1  | 1 | 1 | 1 | schematic |
| r8_ref_filter | ≤ 50 kHz | 24.55 | 19.52 | 31.68 | extracted core |
| r24_ref_filter | ≤ 12 kHz | 6.98 | 5.97 | 8.731 | schematic |
| r24_ref_kick | ≤ 300 uV | 90.08 | 70.1 | 114.4 | schematic |
| s3_vco_mode | ≤ 0  | 0 | 0 | 0 | extracted core |
| bias_vcm_pulses | ≤ 10 mV | 9.022 | 9.101 | 8.571 | schematic |
| bias_ib_pulses | ≤ 1000 ppm | 4.516 | 6.852 | 2.83 | schematic |
| bias_loop_pm | ≥ 45 deg | 65.11 | 66.6 | 63.51 | schematic |
| r11_bw_c50 | 0.5 to 2 | — | — | — | not met at ff, N = 10 (0.494 MHz fitted, 0.486 MHz from H(s)); no value at tt N = 16, ss N = 10 and 16, ff N = 16 |
| r11_bw_c75 | 0.5 to 2 | — | — | — | not measured (signoff/pending) |
| r11_peaking_c50 | ≤ 3 | — | — | — | not measured (signoff/pending) |
| r11_peaking_c75 | ≤ 3 | — | — | — | not measured (signoff/pending) |
| r18_lock_m76 | ≥ 1  | 1 | 1 | 1 | model (extracted core's measurements) |
| r18_lock_p76 | ≥ 1  | 1 | 1 | 1 | model (extracted core's measurements) |
| r5_temp_ramp | ≥ 1  | 1 | 1 | 0 (not met) | model (extracted core's measurements) |

The drawn VCO core alone:

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| core_fmax | ≥ 800 MHz | 1034 | 837 | 1244 | extracted core |
| core_area | ≤ 25000 um2 | — | — | — | schematic |

<!-- figures: end -->

Figures not met stand in signoff/pending with their reason and best value.

## Area

| block | area | source |
|---|---|---|
| hk_vco_core (drawn) | 104.2 × 167.8 µm = 17,309 µm² against the plan's 25,000 | `signoff run signoff/hk_vco_core.toml`, row core_area |
| hk_ctrl (routed, sky130hd) | 3285 cells, 26,291 µm² of cells in a core of 79,128 µm² (33 % utilisation) | bench flow, `signoff sim signoff/haakclk.toml flow`, commit 2ac84ad (doc/notes/flow.md) |
| other analog leaves | not drawn: schematic only | |

## Power by block

| block | power | source |
|---|---|---|
| analog front end, locked at 800 MHz | 5.95 mW (tt), 5.17 (ss), 6.59 (ff) | loop bench, locked window, clean-clone CI run of db4771f |
| hk_ctrl, routed | 1.89 mW at tt (OpenSTA's default activity) | bench flow, clean-clone CI run of db4771f |
| whole IP (goal ip_power_mw) | 7.84 mW at tt against 14 | the two above |

The front end by block over the locked window at 800 MHz (each leaf's own supply current; a bias
current counts where hk_bias sources it), from the loop bench in the clean-clone CI run of db4771f:

| block | tt (mW) | ff (mW) |
|---|---|---|
| VCO core | 3.666 | 3.956 |
| output buffer | 1.039 | 1.146 |
| duty adjuster | 0.665 | 0.766 |
| charge pump | 0.243 | 0.318 |
| bias | 0.173 | 0.223 |
| prescaler | 0.056 | 0.061 |
| PFD | 0.042 | 0.047 |
| counters | 0.026 | 0.028 |
| duty detector | 0.020 | 0.025 |
| BBPD | 0.007 | 0.008 |
| DAC | 0.005 | 0.007 |
| input buffers | 0.006 | 0.006 |
| V-to-I | under 0.001 | under 0.001 |
| all | 5.947 | 6.592 |


## Plots

- doc/plots/tuning_tt.png: every band's frequency against C at tt, 27 °C (vco bench).
- doc/plots/lock_transient.png: the start from reset on transistors at tt, N = 16, to 20 µs (`make
  reset-start` at commit 294bdd7, doc/notes/reset-start.md): the bias wait, four band trials and four
  DAC trials of 1.44 µs each, the loop closed at 12.96 µs in band 12 at D = 672, the acquisition ladder
  from level 7 to the tracking bottom by 16.72 µs, fb − ref within 0.5 ns by 14.5 µs. Lock rose between
  19.96 and 20.46 µs after rst_n (the run's progress lines; its waves end at 20 µs, just before it);
  the model's lock from reset is 17.97 to 22.45 µs (row lock_time).
- doc/plots/lock_tt.png: the locked deck on the drawn core at tt, N = 16: fb − ref at each reference
  edge, the DAC code, the ladder's level and vp (loop bench).
- doc/plots/duty.png: clkout's duty after the duty corrector's search at every corner, input and
  frequency, and tt's mismatch samples (dcc bench, doc/notes/dcc-figures.md).
- doc/plots/phase_noise_tt.png: the closed loop's phase noise by source at tt (the noise budget,
  model/noise.py; an estimate).
- doc/plots/layout.png: the drawn VCO core (KLayout, from the GDS that layout/hk_vco_core.py builds).

Each plot names its run in its title.

## Limitations

- Integrated jitter does not meet the specification yet (signoff/pending: jitter): the loop is narrow
  for its noise, and with hk_dac's and hk_v2i's reference lines filtered (design review R24) the VCO's
  own devices and its control lines lead the noise budget.
- Bandwidth does not meet the specification at ff, N = 10, at the lock window's low end (C = 0.5):
  0.494 MHz fitted and 0.486 MHz from H(s) of the measured gains, against 0.5 MHz (model bench at
  commit 16c6eb9). The loop's
  bandwidth and peaking are read from a lock-in measurement of the model's jitter transfer
  and judged against H(s) of the measured gains point by point (design review R27); where a point
  lies more than 1.5 dB from H(s) the row has no value and stands in signoff/pending (bandwidth,
  peaking, r11_*), with the fitted and H(s) figures.
- Only the VCO core is drawn; every other block is simulated from its schematic.
- Integer-N only; fractional-N is later work (the counters already latch p and s at ld).
