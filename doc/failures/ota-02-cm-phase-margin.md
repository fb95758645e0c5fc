# Common-mode loop phase margin

With 5/1 um PMOS diodes in the CMFB difference amplifier and the CMFB devices carrying half of the first-stage load, ota_loop at tt gave pm_cm_fast_deg = 19.7 and pm_cm_slow_deg = 38.1, while the differential margins were near 80 degrees.

The diode node of the reference side carried three 5 um gates at about 1.25 uA, a pole near 37 MHz, and the CM loop crossed over at 50 MHz because the CMFB gain (two times the sense transconductance) was higher than the differential beta times gm1. We shrank the three PMOS devices to 1/0.5 um, moved the CMFB share of the load to a quarter (7.5 uA fixed, 2.5 uA from CMC per side in the fast setting) and made the CMC mirror 1:1. The same run then gave pm_cm_fast_deg = 64.1 and pm_cm_slow_deg = 77.2.

Note that the output common mode now sits about 12 mV above VOCM in the fast setting and 17 mV below it in the slow one, since the lower CMFB gain leaves the tail to load mismatch uncorrected.
