# First cut of the int_caps layout

The first GDS that `layout/int_caps.tcl` wrote held every wire but no device, and LVS found 0
transistors against 30. Each PCell's cell was in the file but empty. The script had defined a Tcl
proc named `snap` for rounding to the grid, which replaced Magic's own `snap` command, and the
PCell generators call that command while they draw. The error stayed inside the generator, so
nothing was printed. The proc is now `on_grid`, and a helper in a layout script should never take
the name of a Magic command (`snap`, `box`, `paint`, `label`, `select` and so on).

The next GDS had the two L = 1 um phase drivers drawn on top of each other. Tcl's `expr` divides
integers as integers, so `$l / 2` gave 0 for a length written as `1`. The script divides by `2.0`.

The first DRC run then failed on the feedback caps alone (capm.11, capm.2b_a, m3.3cd and met3.3d).
The via stack that takes each top plate down to SUM had its metal3 pad 0.3 um from the bottom
plate, but unrelated metal3 must be 1.34 um from a MIM cap and 1.2 um from its bottom plate. The
stack now sits 1.45 um below the cap, and `signoff run signoff/int_caps.toml` reports no violation.
