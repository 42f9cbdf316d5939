# VCO: a longer diode does not mirror like its short outputs

Failure: giving the bias lines' diodes more gate area at the same W/L changed the current ratios
into the ring's heads and feet (W 40 and 10 at L = 0.3), which stay as they are. An NMOS diode of
W 5.12 / L 1.2 in place of xdna (W 1.28 / L 0.3), into a W 20 / L 0.3 output, mirrored 7 to 11x
against the short diode's 21 to 25x (tt 27 C, 5 to 40 uA): the kit's threshold depends on L, and
the long device reaches the same current at a lower Vgs. A PMOS diode of W 24 / L 1.2 in place of
xdpa (W 6 / L 0.3) into W 80 / L 0.3 mirrored 20 to 36x against 12x.

Fix: the diodes that feed the ring (xdna, xdnb, xdni) are four devices of the output's length
(L = 0.3) in series, each four times as wide: 16x the area at the same W/L, and every segment
keeps the short device's threshold. The stack mirrors within 3 % of the single diode at tt and
within -6 to +15 % over tt, ss 125 C, ff -40 C and ff 125 C (5 to 40 uA); its gate noise at
1 MHz is 16x lower (tt, 20 uA, .noise on the diode alone). Mirrors whose both sides are in the bias
lines (xna into xsa0..3, xdi into xsi0..3) simply take L = 4 together.

Not used: the same stack in PMOS. Four W 24 / L 0.3 in series into W 80 / L 0.3 mirrored 1.31 to
1.48x the single diode's ratio over corners and currents (1.14 to 1.27x with each device's well
at its own source), a ratio error that would change the band law; and its flicker fell only
about 4 dB. The PMOS diodes xdpa and xdpb take the line's current instead (attempt 3 of
doc/notes/noise-vco-flicker.md).

Runs: small decks of the diode variants and their outputs, .op and .noise at 1 MHz, on the kit's
tt, ss and ff models (commit 3aa7f5b holds the stacks).
