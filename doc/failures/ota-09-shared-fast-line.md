# Common-mode margin lost through the shared FAST line

The first extracted runs of `signoff/ota.toml` printed common-mode margins under 60 deg: pm_cm_fast_deg 55.6 deg at tt and 43.6 deg at ss_n40C_1v62, and pm_cm_slow_deg 59.6 deg at ff_125C_1v98. The schematic gave 78.9 and 76.6 deg at tt. We first blamed the 18.4 fF of wiring on CMC, but that explained only about 3 deg.

`benches/ota_loop.sp` makes two AC runs. The first injects a voltage into the differential copies, the second a current of 1 A, and the common-mode loop is taken from the a and b copies in the second run. Every copy's FAST input hangs on one kit buffer (fhi or flo). In the layout FAST had its own track beside OUTP, with 2.19 fF to OUTP and 0.19 fF to OUTN. In the second run the differential copies carry a very large differential signal, and through that difference they put a signal on fhi that reached the b copies' outputs. In a copy of the ss_n40C_1v62 deck, the b copy's output common mode at 10 MHz was 27 dB larger in the second run than in the first, although nothing in that copy had changed. Taken from the first run alone, the fast common-mode loop crossed over at 15.8 MHz with 72.9 deg of margin, against 100 MHz and 43.6 deg in the second run. On the schematic the OTA has no wiring, so nothing couples to FAST and both runs agree.

We moved FAST to the top of the channel between VDDA and FASTB, put the outputs between two VSSA shields, and split one track each between FP and FN and between ZP and ZN at the axis, so both halves see the same neighbours. FAST now couples 161.3 aF to OUTP and 161.4 aF to OUTN. The same bench then gave 72.1, 72.4 and 73.7 deg fast and 75.0, 78.5 and 75.5 deg slow at tt, ss_n40C_1v62 and ff_125C_1v98 (`signoff run signoff/ota.toml -j 2`, 2026-12-21). The cut-down deck, which has no differential copies, gives 74.0 and 73.6 deg fast at ss_n40C_1v62 and tt on the same layout, so about 1.5 deg of the fast figure is still lost through the shared buffer, where FAST couples 194 aF to INP against 168 aF to INN.

Note that the bench keeps sharing the FAST buffers between copies. Any asymmetric coupling to FAST in a later layout will show up in the common-mode figures again, and a buffer for each copy would remove the path.
