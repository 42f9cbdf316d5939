# hk_dca: the loop deck's slowdown was charged to it, but the reference deck had a stopped ring

**Seen.** On 100 ns of the tt loop deck (scratch sp2), the whole deck took 75 s of analysis with
5962 accepted and 1813 rejected time points and 33208 Newton iterations. With hk_dca replaced by a
wire it took 31 s, with 4253 accepted and 77 rejected points. That put about 4x of the cost on hk_dca's
varactors and slow ramps.

**Cause.** In the wire deck the ring stops. ckp has 6 rising edges, the last at 5.9 ns, and fb rises
only twice. In the full deck, ckp has 76 rising edges up to 99.5 ns and fb has 5. The run is cheap
because nothing switches. Whether the ring starts depends on small changes to the deck's operating
point, not on what hk_dca does. These decks each replace hk_dca (scratch decks, 2026-12-22, counts
accepted/rejected/iterations):

| hk_dca replaced by | ring | accepted | rejected | iterations |
|---|---|---|---|---|
| the committed cell | runs | 5962 | 1813 | 33208 |
| the cell, varactors as fixed linear C (e2) | runs | 5957 | 1791 | 32917 |
| the cell, code inputs tied to the rails, not to hk_ctrl (e1) | runs | 5956 | 1841 | 33146 |
| input inverters and one output inverter (e3) | runs | 6027 | 1815 | 33490 |
| a wire and a 2/1 inverter on ckn (e6) | runs | 5772 | 1608 | 31445 |
| a wire and an idle inverter on d7 (e11) | runs | 5764 | 1606 | 31267 |
| a wire and a 5 fF capacitor on ckn (e8) | stops | 4356 | 165 | 13823 |
| a wire and an idle inverter with its input at vss (e13) | stops | 4354 | 167 | 12150 |
| a wire (e7, as scratch sp2 no_dca) | stops | 4354 | 167 | 12150 |

So the MOS varactors and the code drivers are not the cause. With the ring running, the deck
costs about 1600 rejected points and 31000 iterations even when hk_dca is a single idle inverter.
The committed cell adds about 13 % rejected points and 6 % iterations to that. Wall-clock times of
these runs (41 to 72 s for the same deck) followed the machine's load, not the circuit.

**Fix.** hk_dca is unchanged. Its cost in the loop deck is small. The target of at most 300 rejected
points per 100 ns cannot be reached through hk_dca. It depends on the rest of the deck (ring,
divider, bridges, trtol = 1 under XSPICE). A deck that stands in for a block must check that the ring
runs before its time is compared, for example by counting ckp's and fb's edges.

**Run.** scratch decks, not kept (full.sp, e1.sp to e13.sp, fullw.sp, nodca.sp, e11w.sp, e13w.sp with
vcoruns.py), tt, 2026-12-22.
