# The drawn VCO core (hk_vco_core)

`make layout` runs `layout/hk_vco_core.py` (gdstk), which writes `build/gds/hk_vco_core.gds`;
`signoff run signoff/hk_vco_core.toml` judges it (Magic and KLayout DRC, netgen LVS, C-only
extraction, the bench `core`, the fault). `make layout-plot` draws `doc/plots/layout.png`.
`python3 layout/node_caps.py` reads the ring nodes' capacitance from `signoff extract
signoff/hk_vco_core.toml hk_vco_core` (build/extracted/hk_vco_core.spice).

## Floorplan

Rows of devices, top to bottom, each with its rail and well tap along one side (PMOS rows in their
own n-well, tied to vdd; the rest on the substrate, tied to vss), and a routing channel between
rows:

| row | devices |
|---|---|
| resistors, R8 capacitor | xri (14 segments of 14.5 um), xrg1 and xrg2 (2 segments each), xci (41 x 41 um MIM) |
| bias PMOS (two rows) | line a (ca diode and copy, band diodes, band3 switch) with line i's; line b with xbyp1 |
| bias NMOS (three rows) | lines a, b and i: band segments (L = 4), their switches, the four-high diode stacks; xdi, xbyp, xbyn1 |
| ring heads (PMOS, turned) | the starving heads of every stage, the taps' drivers |
| ring PMOS (turned) | the switching PMOS of every stage, the taps' first inverters |
| ring NMOS | the switching NMOS, aligned under their PMOS |
| ring feet (NMOS) | the feet, the taps' drivers, the ramp MIM capacitors, the dummy taps' loads |

A device's gate and drain leave on metal2 towards one channel and its source towards the other;
each net takes a metal3 track in a channel and a metal4 spine where it spans channels; vdd rails
meet on a metal2 bar at the left edge, vss rails on one at the right. Wide devices are fingers of
at most 5 um (10 um for the MOS capacitors); LVS merges them. Resistors are straight segments in
series with their ends on one side (LVS merges series resistors). The ring PMOS row is turned
upside down so that the ring PMOS and NMOS face one channel: a ring node's gate and drain stubs
from both rows meet on one track there, and the nodes need no spine.

Area: 104.2 x 167.8 um, hk_vco_core.area_um2 = 17309 um2 against the plan's 25,000
(`signoff run -j 2 signoff/hk_vco_core.toml`, commit fdc21ec). With the bias in three rows (one
PMOS row of 125 um) the block was 146.8 x 146.0 um, 21281 um2 (commit 8087a17): the block is as
wide as its widest row, so the bias went into five rows no wider than the rings' feet (96 um).

## Symmetry

Ring A is drawn left of the centre line and ring B as its mirror image, device by device (the
multiplexers' far halves at the centre, then the near halves, the keeper, stage 2, the taps of
a2, stage 3, the taps of a3 at the outer edge: a1 and a2 stay short, and only a3 crosses the
ring to the other ring's far half). The rings' channel is assigned as a mirror image:
ring B's net takes the track that ring A's net takes counted from the other side of the channel,
so that each pair sees the same neighbours; the crossed links (a3 to ring B's far half, b3 to ring
A's) cannot share a track, and take mirrored tracks instead. Ring A's six nodes are tried on every
track (the fewest tracks first, six), and the placing kept leaves the least length beside a node of
the same ring that swings the other way (a2p beside a3p couples about twice). Ring B's far half
takes a3n on ip and a3p on in, as the netlist says (LVS checks it; the fault below plants the straight link).

Wiring capacitance on each ring node (every extracted capacitor that touches it, to any net;
`signoff extract signoff/hk_vco_core.toml hk_vco_core` and `python3 layout/node_caps.py`, commit
fdc21ec):

| node | A (fF) | B (fF) |
|---|---|---|
| x1p | 15.34 | 15.26 |
| x1n | 14.54 | 14.64 |
| x2p | 12.43 | 12.58 |
| x2n | 11.31 | 11.32 |
| x3p | 17.65 | 18.19 |
| x3n | 18.31 | 18.10 |

Each multiplexer's near half reads a3 (A's) or b3 (B's) and its far half the other ring's: 17.7
to 18.3 fF on all four, within 0.6 fF. Of each node's total, 1.7 to 2.0 fF is to its complement.
hk_vco_core.wiring_fF = 1332 fF over the whole block.

## fmax (bench core)

`signoff run -j 2 signoff/hk_vco_core.toml` at commit fdc21ec (band 15, C = 0.8, extracted):

| corner | -40 C | 125 C |
|---|---|---|
| tt | 1034.5 MHz | 1085.5 MHz |
| ss (1.71 V) | 837.0 MHz | 886.3 MHz |
| ff (1.89 V) | 1243.5 MHz | 1343.6 MHz |

The schematic without wire loads on the same bench (`signoff sim signoff/hk_vco_core.toml core
--corner C --schematic`, commit 230ea29; fdc21ec changed only the bench's comments since): tt 1723.9 /
1780.2, ss 1403.6 / 1453.4, ff 2093.4 / 2244.7 MHz at -40 / 125 C. The drawn core runs at 0.60 of it
at tt and ss, 0.59 at ff.

## Failures met

**DRC of the first draw** (commit 9c783e0 fixed them all): implants of neighbouring devices 0.35 um
apart (nsdm.1, psdm.1: 0.38): one implant over each row. Contacts at 0.34 pitch (ct.2: mcon 0.19 apart):
0.36. A MIM's bottom plate 0.8 um from channel tracks (capm.2b_a: 1.2): 1.3 um over the capacitor.
The R8 capacitor placed over the ramp capacitors by an arithmetic slip: placed beside them. Tap
contacts 0.1 um from the tap's end (licon.7: 0.12 in one direction). Gate contacts 0.23 um from
P diffusion (licon.9 + psdm.5a: 0.235): gate strap 0.02 um higher. Gate contacts 0.175 um wide where
both edges were snapped to the grid apart: the contact's corner snapped first.

**LVS: a3p shorted to b3p.** The track packing gave a net and its mirror image one track when the
net was placed; the crossed links' spans overlap at the centre line, so a3p and b3p ran into each
other. Fix: a pair shares a track only where their spans are apart.

**The ring nodes' wiring.** The first draw (commit 9c783e0) put each stage's head, switches and foot in
two rows, with every ring node on tracks in the channels above and below the PMOS row and a spine
between: 28 to 50 fF a node, and bench core gave 634.8 MHz at ss -40 C, 675.0 at 125 C (against 800).
Each step after it, with `signoff sim signoff/hk_vco_core.toml core --corner ss` (-40 / 125 C):

| commit | change | ring node (fF) | ss (MHz) |
|---|---|---|---|
| 9c783e0 | first draw | 28 to 50 | 634.8 / 675.0 |
| 35f14cd | switching devices in rows of their own facing one channel (heads and feet apart), ramp capacitors beside the feet, taps beside their stages, gate stubs 0.45 um further from the drains' | 15 to 23 | 732.6 / 777.9 |
| 800d5a5 | channels 0.35 um from their rows, tracks at 0.63 um pitch; no track beside its complement's | 14 to 22 | 760.9 / 808.8 |
| 978627f | fingers on local interconnect, metal1 only where a column leaves (full metal1 columns beside the gates and each other) | 13 to 20 | 786.4 / 834.8 |
| 126c562 | stubs at minimum width between their via pads | 12 to 19 | 805.5 / 854.9 |
| 38fe593 | a ramp capacitor's spine straight onto its stub; the rings' channel as a mirror image (six tracks, not eight) | 12 to 19 | 834.7 / 882.0 |
| 8087a17 | ring A's nodes on the tracks with the least length beside opposed nodes | 11 to 18 | 836.5 / 886.2 |
| fdc21ec | bias in five rows (area, above) | 11 to 18 | 837.0 / 886.3 |

The cause, read from the extracted coupling: a node's metal2 stubs run the whole height of the
channel (the PMOS stub above its track, the NMOS one below), so every track and every device
column adds to every node; the largest single parts were parallel gate and drain stubs 0.2 um
apart in each device (Miller-doubled between an inverter's input and output) and full metal1 columns.
Tried and left out: spreading every ring track apart (commit 05b0b7c; more tracks, so longer stubs:
2 to 3.5 fF more a node than the same draw without it); wider gaps between devices and larger gate
offsets (on 800d5a5: the twelve nodes' sum of 218 fF rose to 220 to 228 fF); keeping every node
off the tracks beside nodes of its ring that swing the other way as a rule (nine tracks: ss 814.3 / 860.5 MHz on 38fe593 with that rule in
place of the complement rule); at 8087a17 it is only the measure by which six tracks are filled.

## Schematic for LVS

spice/hk_vco_core.spice loses the twelve 5 fF ring-node loads (the extraction carries the drawn
wiring), and the five dummy taps' 5 fF loads are nfet_01v8 gates (W 2 / L 0.3, 0.6 um2, about 5 fF);
signoff's LVS refuses ideal elements. The haakclk benches that read the schematic (vco, loop) see a
ring without the 5 fF wire loads from commit 9c783e0 on, until they read the extracted core.

## The fault

tests/faults/layout-ring-b-straight.patch draws ring B's far half with the straight link (a3p on
ip, a3n on in). `signoff run -j 2 signoff/hk_vco_core.toml` (commit fdc21ec): caught by lvs (nets b3p, b3n
wired differently).
