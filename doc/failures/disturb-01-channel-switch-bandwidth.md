# Injection moves the channel's tracking bandwidth

The first disturb run at tt without mismatch (`signoff sim signoff/skewdet.toml disturb --corner tt --samples 0`) gave dv_held_mv = 16.7 against the 0.4 mV limit. The difference between the runs with injection on and off was under 2 mV for the samples that follow a falling injection, but 10 to 17 mV, alternating in sign with the tone, for the samples that follow a rising one.

An error that follows the sign of the sample is a change of the channel's gain and phase rather than an offset. The rising injection lifts the input common mode by about 0.2 V, and the bench's channel switch is a plain NMOS, whose on-resistance grows steeply with its source voltage. The channel's tracking time constant therefore moves with the common mode, and a 21.875 MHz tone sampled with a different bandwidth lands mV away. The replica and reference cells' track gates add to it in the same way.

Not fixed yet. A real 50 MS/s SAR channel uses a bootstrapped switch, whose resistance does not follow the common mode, so the bench's channel model comes first. The smaller common-mode toggle that the fix of R1 would allow helps too.
