* hk_lpf: loop filter of haakclk's proportional path (architecture section 3; doc/interfaces.md).
* R = 5 kOhm res_high_po in parallel with C2 = 1 pF cap_mim_m3_1, between vp and vcm: the charge pump's
* current times R is the proportional step, tau = R C2 = 5 ns puts the pole at 32 MHz.
* R is two of the 2.5 kOhm unit resistor (w=1.41 l=9.63) that hk_v2i's degeneration repeats nine
* times, so R / R_deg = 2/9, which sets the loop's bandwidth with the current ratios (R7), holds over
* corners and temperature (same sheet, head, width and temperature coefficient).
* Body terminal of the resistors to vcm: the filter has no supply port; the body only carries the
* poly's few fF to the substrate, which vcm (a quiet low-impedance node) stands in for here.
* runs/pfd/rtest.sp, rtest2.sp: R 4.99 kOhm at tt (5.97 at ss with res high, 125 C; 4.18 at ff with res
* low, -40 C); C2 1.00 / 1.12 / 0.88 pF at tt / cap high / cap low.
* 0 MOSFETs.
.subckt hk_lpf vp vcm
* two units of w=1.41 l=9.63: 325 Ohm/sq body over 9.88/1.409 squares plus the head, 2.50 kOhm each
XR1 vp rm vcm sky130_fd_pr__res_high_po w=1.41 l=9.63
XR2 rm vcm vcm sky130_fd_pr__res_high_po w=1.41 l=9.63
* 22.21 x 22.21 um: (22.21 + 0.15)^2 um2 x 2 fF/um2 = 1.00 pF at tt
XC2 vp vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends hk_lpf
