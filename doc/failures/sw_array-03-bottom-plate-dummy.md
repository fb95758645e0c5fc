# Summing-node common mode climbed over a read

With the cells on the common-mode taps, the first whole-circuit read at tt (`signoff sim
signoff/skewdet.toml detect_fast --corner tt --samples 0`, 2026-12-20) showed the summing-node common
mode jumping from 428 mV at reset to 524 mV at the first transfer and settling near 590 mV by the end of
the read, against a 30 mV budget. The jump came at the instant XFR closed, so it was charge that the
bottom plates carried from the sample.

The sampling switch MS had a half-size dummy on W, as a switch with two equal impedances wants. With
bottom-plate sampling the two sides are not equal: when MS opens, B and W float on the 100 fF of the
tops, while its source sits on VCM_B. Most of the channel charge therefore leaves through VCM_B, and the
half-size dummy took back far more from B than MS had left there, so every cell delivered about 10 fC of
positive common-mode charge per transfer.

A development bench of the switch array, integrator and OTA with ideal ramps on the taps (`signoff sim
benches/dev/top.toml sw_cm --corner tt --samples 0`, 23 CPU-seconds) gave the climb over a read against
the dummy's width: 178 mV at 20 um, 87 mV at 10 um, 28 mV at 5 um and -15 mV at 2 um. We drew MSD at
3 um, which reads -0.04 mV over the read.
