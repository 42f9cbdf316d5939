Second review of the plan: cases S1 to S4
=========================================

Cases found by reading the plan and the specification (nothing was simulated for them); each is
entered as it held for the plan, in this project's words. The project's review table,
``doc/design_review.rst``, carries each case's test or run, its figure and its status next to the design
review's findings R1 to R10.

S1. Band search before the VCO's bias filter has settled
--------------------------------------------------------
hk_vco_core's reference filter (R8, a corner of 50 kHz or less) settles with a time constant of
3.2 us or more, but the planned sequence counts for the band search 1.4 to 2.7 us after reset,
with the ring's bias at a third to a half of its final value. The search then keeps bands that
are too high, and at N = 10 the low end (500 MHz) can fall out of reach. The model's oscillator
and the warm-started loop bench both start settled, so no row would show it.

Status: not built yet (hk_seq, pending). Rule, written into hk_vco_core's description and
rtl/hk_ctrl.sv: a switch bypasses the filter's resistor until calibration ends; the model carries
the filter and its settling.

S2. A small supply step read as loss of lock
--------------------------------------------
In the tracking gear (1/1024 LSB a cycle) a step of the free-running frequency of a few LSB is held
by the proportional path as a static phase offset of one sign for thousands of cycles, longer than
the planned 128 equal decisions that declare loss of lock; with relock on loss, the loop would
recalibrate a clock that never lost lock. The loop bench shows such static offsets of one sign in
its locked window (all decisions early or all late in each 0.2 us window).

Status: not built yet (hk_lock, pending). Rule: on a run of equal decisions, raise the integral
gear until the sign changes; declare loss only on a count error, a railed DAC, or a run that
persists in gear 1 (1/16 LSB a cycle); the rule is written in rtl/hk_ctrl.sv.

S3. A second oscillation order of the coupled rings
---------------------------------------------------
With one crossed link, two identical rings can run with ring B a quarter period behind or ahead of
ring A; the second order has a reversed tuning law, and a core that started in it would drive both
loop paths the wrong way.

Status: fixed. Keepers on the multiplexers' outputs make the unwanted order decay, and the vco bench
starts bands 0, 8 and 15 at codes 0, 512 and 1023 from the unwanted order and counts the runs that
stay in it (row s3_vco_mode, figure mode_errors = 0 at every corner of the vco bench).

S4. Calibration residual beyond the BBPD's correct range
--------------------------------------------------------
A DAC MSB search that keeps the highest code reading below target can end up to 4.7 % low, three
times the 1.6 % budget; at N = 10 the lag the proportional path then needs passes the point where the
BBPD samples the wrong phase of fb, and the loop slips to a DAC rail instead of locking.

Status: not built yet (hk_cal, pending). Rule, written in rtl/hk_ctrl.sv: after the search add half
an MSB step to centre the residual, count the last decisions over at least 128 cycles, and test lock
from the worst residual of each sign.
