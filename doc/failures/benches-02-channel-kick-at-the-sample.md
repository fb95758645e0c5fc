# The channel's own switch kicked the input at the sampling instant

With the summing nodes fixed, the detection gain at tt came out negative and small (-0.02 to -0.05 mV/ps/cycle between reads of the same frame), and the reads moved by about 1 mV from one frame to the next. The common-mode slope at VINP, taken from a development run at tt, showed the cause: the ramp was 31 to 33 mV/ns up to t_s, but at t_s itself the slope jumped by about -40 mV/ns, because the bench's channel switch, a plain NMOS from VIN to its capacitor, opened at the same edge and dumped its channel charge on the input.

That kick is locked to the channel's clock, so the replica samples it at a fixed phase while the reference samples it shifted by the skew. The skew then sees the ramp's slope plus the kick's, which nearly cancel.

A SAR channel samples on its bottom plate: the bottom-plate switch opens first and sets the instant, and the input switch opens a little later. The bench's channel model now does the same, with the input switches on the channel clock delayed by two kit inverters (about 0.1 ns), so their charge reaches the input after both cells have sampled.
