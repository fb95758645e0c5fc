# Output common mode far from VOCM

After the CMFB moved to PMOS sense pairs (VOCM now at VDDA/4), the `.op` of `benches/dev/int_margins.sp` at tt put the output common mode at 0.593 V fast and 0.512 V slow against a VOCM of 0.45 V, with the sense pairs steered almost fully to the reference side.

The first-stage load was out of balance. The CMFB tails had been sized at 1 uA per um of W from the PB diode, but narrow pfet_01v8 devices carry far more than that: 0.6/1 um gives 1.38 uA and 1.9/1 um gives 2.6 uA (`benches/dev/int_mirror.sp`). The fixed NMOS loads also ran above their ratio. The fixed loads plus the CMFB share came to 12 uA per side against 9.3 uA from the pair, and the CMFB's small gain needed 140 mV of output error to take up the difference.

We sized from measured currents instead: MLP1 and MLN1 at 1/2 um (1.15 uA), MLP2 and MLN2 at 4.1/2 um, MC2 and MC4 at 0.42/1 um (1.1 uA), and MC1 and MC3 kept at 0.6/1 um (1.4 uA). The same run then gave 0.428 V fast and 0.435 V slow. The remaining 15 to 22 mV below VOCM is the CMFB's finite gain and follows the summing nodes in reset.
