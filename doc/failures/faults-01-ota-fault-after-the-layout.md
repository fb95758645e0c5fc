# The planted OTA fault went unseen once the OTA was drawn

The planted OTA fault shrinks the Miller caps in `cells/ota.sch`, and it used to fail the typical
corner's phase-margin row of `signoff/skewdet.toml`. When that configuration started to simulate
the OTA from its extracted layout, the patched schematic no longer reached any bench, and the
clean-clone CI of c2e21e5 (2026-12-21) ended SIGNOFF FAIL on that fault alone.

The fault now belongs to `signoff/ota.toml`, where LVS of the drawn OTA against the patched
schematic fails (`signoff run signoff/ota.toml -j 4` on a copy of the project, 2026-12-21, SIGNOFF
PASS with the fault caught), and the extra typical-corner row went with it. This catches a
schematic edit that the layout did not follow, but no planted fault now moves the drawn OTA's
phase margin itself; that needs a slip made in both the schematic and `layout/ota.tcl`.
