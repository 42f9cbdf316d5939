# The drawn core in the loop's benches

Every haakclk bench simulates hk_vco_core's C-only extraction since the core was drawn
(signoff/haakclk.toml, [[cell]] hk_vco_core with its layout and parasitics "c"); the schematic lost
its twelve 5 fF ring loads and keeps only kit devices (doc/notes/vco-layout.md).

The vco bench runs the schematic core beside the extraction at the end bands (deck vco_schematic) and
prints the ratio, extracted over schematic (ext_ratio_min, ext_ratio_max). Its stage bench, which needs
the stage cells that the flat extraction no longer has, takes them from spice/hk_vco_core.spice.

Runs at commit 1bdb983, `signoff sim signoff/haakclk.toml vco --corner C --at temp=T`:

| corner | fmin_mhz | fmax_mhz | overlap_pct | ratio (band 0 code 0, band 0 code 1023, band 15 code 0, band 15 code 1023) |
|---|---|---|---|---|
| ss, -40 C | 135.6 | 836.0 | 59.21 | 0.697, 0.614, 0.605, 0.597 |
| ff, 125 C | 283.2 | 1315 | 58.83 | 0.634, 0.629, 0.601, 0.600 |

The extraction runs at 0.60 to 0.70 of the bare schematic, within the 0.45 to 0.8 that the tool
notes give for a drawn ring. The bands were not moved: the range holds at the two corners that set
its ends, with 4.5 % above 800 MHz at ss, -40 C (band 15, code 1023) and band 0 far below 500 MHz
everywhere; the other corners come from the CI run. Raising every band would buy margin at the top
for power and a redrawn core; the lowest six bands are spare at every corner.

The noise budget read the filter resistor xri by its name and its w; the extraction renames devices,
names the resistor by its width (res_xhigh_po_0p35) and cuts it into 14 strips of 14.5 um joined by
metal. model/noise.py now merges a chain of strips into one resistor of the summed length and finds
xri as the chain from ib to nif (model bench at tt, N = 16, commit 1bdb983: the budget stopped with
"filter resistor not found"; fixed in the next commit).
