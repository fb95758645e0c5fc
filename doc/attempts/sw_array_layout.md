# sw_array layout

sw_array is not yet drawn in this tree. Two drawings were made in Magic and checked in their own
configuration of kind analog; neither is good enough to replace the schematic.

| Date | Drawing | Size (um) | Top-plate wiring per unit | J buses | Block row | Result |
|---|---|---|---|---|---|---|
| 2026-12-20 | two device rows with metal4 channels, common-centroid MIM array with a dummy ring | 854 x 201 | about 150 fF | about 340 fF | sw_skew, which did not measure what it claimed | DRC and LVS clean |
| 2026-12-21 | track switches in line with their own units, cell bodies stacked beside a shielded column field, tap stars of equal resistance (82.69 ohm a cell) | 681 x 207 | 14.3 to 14.5 fF, equal within 0.01 fF | 54.4 to 54.8 fF | sw_sample: replica 0 and the reference sample one tap ramp on one clock edge, read as skew, with a known 20 ps step as a gain check | DRC and LVS clean; residue -3.94, -4.09 and -2.22 ps extracted at tt, ss_n40C_1v62 and ff_125C_1v98 against at most 0.5 ps |

The second drawing's figures come from `signoff run` on its own configuration (2026-12-21, 36
CPU-minutes). The same bench reads -0.011 ps on the schematic, and -0.157 ps at tt with replica 1 in
place of replica 0, so the error belongs to replica 0's drawing: its bottom-plate track sits at the
edge of the wiring channel and carries 0.66 fF less than the others. Its matching also rests on
dangling trim wires whose lengths were set from one extraction, so any change to the wiring needs
new trims, and the extraction splits the 20 pF reference capacitors into many separate transistors, which makes
the bench cost about 12 CPU-minutes a corner.

What the next drawing needs is a bottom-plate track for every cell with the same neighbours, the
wiring aims of under 10 fF a top plate and under 30 fF a J bus, matching by construction rather than
by trims, and a reference capacitor that extracts as a few devices.
