# Chop running opposite to the polarity

With the cells and the integrator working, the whole detector still read 0.77 mV at 0 ps at tt, and
the same 0.75 mV with the injection parked and no tone (`signoff sim benches/dev/review.toml
dr18_no_injection --corner tt --samples 0`, 11.3 aC a side), while the development bench of the switch
array, integrator and OTA read under 0.01 mV. Swapping the replica's and the reference's buses left
the read unchanged, so it came from the integrator, not the cells. X grew by about 190 uV at every
POL and CHOP toggle and by nothing during the transfers.

The sequencer toggled CHOP in its own flop, which came out of reset opposite to POL, while the bench
drove both from one source. The development bench with CHOP set opposite to POL (`signoff sim
benches/dev/top.toml sw_kick --corner tt --samples 0`) read +968 uV at 0 ps against -2 uV with the two
equal: the switch charges of the polarity switches and the choppers cancel over a pair of cycles only
when the two are in step. CHOP now takes POL's value in the same clock, and seq_tb checks that the two
are equal after every toggle.
