.subckt hk_lpf vp vcm
* R = 5 kohm in parallel with C2 = 1 pF between vp and vcm: tau 5 ns, the pole at 32 MHz
* two of the 2.5 kohm unit that hk_v2i's degeneration repeats nine times, so R / R_deg = 2/9 holds
* over corners and temperature (R7); 325 ohm/sq over 9.88/1.409 squares plus the head. The body
* goes to vcm: the filter has no supply port, and the body only carries the poly's few fF.
XR1 vp rm vcm sky130_fd_pr__res_high_po w=1.41 l=9.63
XR2 rm vcm vcm sky130_fd_pr__res_high_po w=1.41 l=9.63
* (22.21 + 0.15)^2 um2 x 2 fF/um2 = 1.00 pF at tt
XC2 vp vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends hk_lpf
