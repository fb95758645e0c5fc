# Shared nodes carried one cell's clock edge into the other cell's sample

After the sampling-switch dummy was cut to 3 um, the whole detector at tt read +0.21 mV at +2 ps and
+0.59 mV at -2 ps (`signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0`, 2026-12-20),
a gain of -0.023 mV/ps/cycle. A development bench of the switch array, integrator and OTA, with the taps
on an input node of realistic size and an ideal ramp behind it (`signoff sim benches/dev/top.toml
sw_kick --corner tt --samples 0`), showed why. Each cell's falling clock pulls its bottom plate and
tops down by about 200 mV while its track switches still conduct, so the tap, the J bus and VCM_B
take tens of fC in the few tens of ps around t_s. Any node shared by the two cells hands part of that
step to the other cell, which samples it if it is the later one. The step depends on skew but not on
the ramp's direction, so POL cancels it only as far as the two directions match, and what is left
scales the gain.

Two shared nodes did most of it. VCM_B, the sampling reference of all five cells, moved by up to 25 mV
within a cycle on its 4 pF. The J bus, which tracked the tap through a switch pair in every cell,
connected the replica's and the reference's tracking paths through about 5 kOhm. With both, the bench
read a gain of 0.25 mV/ps/cycle against 0.08 expected from the slope, and the read at 0 ps moved with
every change of the dummies.

A first fix gave each side its own reference, VCM_R for the four replicas and VCM_F for the reference
cell. It removed the coupling at t_s, but the idle replicas' sampling switches, clocked every 20 ns,
then kicked VCM_R and not VCM_F, and channel 0's edge 5 ns before t_s left VCM_R about 8 mV off at the
sample: the reads at tt came to +6.0 mV at +2 ps and +4.2 mV at -2 ps. Every cell now has its own
reference inside the cell, 2 pF of MIM behind 1 kOhm from VCM_B. A clock edge's kick on it decays in
2 ns, well before the next sample, and no other cell's edge reaches it within the few ps that matter.
The J bus no longer tracks: with the cells on the taps the tone no longer reaches the tops, so the bus
only needs to sit near their level. The same bench then read -1115, -31 and +1042 uV at -2, 0 and
+2 ps, a gain of 0.135 mV/ps/cycle.
