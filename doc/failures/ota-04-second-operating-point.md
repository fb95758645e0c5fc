# A second operating point in unity gain

The new reset closes each Cf on itself, so the OTA sits in unity gain with its input common mode equal to its output common mode. The first `.op` of this loop at tt (`signoff sim benches/dev/int_dev.toml int_margins --corner tt --samples 0 --schematic`, 2026-12-20) found both outputs at 1.44 V, the summing nodes at 1.35 V, the tail at VDDA and FP and FN at 0 V in the fast and the slow copy alike.

The state holds itself. With the inputs above about 0.65 V the tail device leaves saturation and the PMOS pair turns off, FP and FN are pulled to ground by the fixed NMOS loads, the drivers turn off and the PMOS loads hold the outputs high. The CMFB can only lower the first-stage load current, which doesn't help when no current comes from the pair. The same loop exists in normal integration through Cf, since the floating summing nodes follow the outputs.

We added two PMOS devices (MCL1, MCL2, 2/0.5 um) from the tail to FP and FN with their gates at VOCM. They act as a third input at the nominal level, take about 8% of the tail in normal use, and carry the whole tail to FP and FN when the inputs rise, so the CMFB keeps control. A first try with the gates on PB failed, since PB is only 0.64 V at tt and would move below VCM_B at the cold corner. With the VOCM gates the same run finds the intended point in both speeds (outputs 0.428 V fast, 0.435 V slow). At ss_n40C_1v62 the fast copy still finds the starved point in this `.op`, because its tail has no headroom there at all (DR26), and the slow copy is normal.
