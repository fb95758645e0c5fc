# inj_net: ramp ahead of the sampling instant, and the step at its start

The driver of the first cut turned its switches on about 0.6 ns after INJ, through two long-channel inverters. At tt the rising ramp crossed its mean at INJ + 0.66 ns and the falling one at INJ + 1.28 ns, so the whole detector read the replica tap 78.9 and −36.8 mV off its mean at t_s (detect_fast at tt without mismatch). Each ramp also began with a step of about 40 mV at the taps, which was taken for the charge of the source's drain node, railed while its switch was open and dumped onto D at switch-on.

The delay is now an RC of res_high_po and MIM (R_DLY 33 kΩ, C_DLY 30 fF) into an inverter whose threshold is set for equal rising and falling delays. Between each INJ edge and its delayed copy the current that is about to drive D runs into a dump switch equal to its own switch, so PU and PD already sit at their driving levels when the current is steered onto D. In `signoff sim benches/dev/inj.toml inj_ramp --corner tt --samples 0` PU holds at 1.11 V while dumping and 1.12 V at switch-over. The step stayed, because most of it comes from the input and not from the driver. The ramp's current flows through the 28 pF of C_CP into the bench's 50 Ω sources, and the common mode of INP and INN rises by about 30 mV within 0.2 ns of switch-on and falls back as the ramp ends. That step is about 25 Ω × C_CP × the slope at VIN, so it shrinks only with the slope or the source impedance. Because of it the mean crossing comes about 0.7 ns after the ramp starts, not halfway along it.

In the whole detector (`signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0`, 2026-12-20) the tap now reads +24.2 mV at rising and +15.0 mV at falling sampling instants, with slopes of +33.6 and −27.4 mV/ns. Timing moves the two offsets in opposite directions, so only their half-difference (4.6 mV, about 0.15 ns early) is the driver's. Their common part of about 20 mV was already there before (+78.9 and −36.8 mV also share about 21 mV) and comes from the tap's level over the cycle, not from the ramp's timing.
