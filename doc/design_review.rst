Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan, and
who worked concrete cases through it. A second read of the plan added cases R1 to R4, and the first
transistor cut, with one more reviewer of the revised plan, added DR17 to DR38 (second table). Each
row gives the failing case, its severity, the fix (or the reason there is none) and the run that
covers it. Figures name the run that made them; a row whose run has not been made says so. Figures
in the first table come from the first cut (2026-12-19) unless a row says otherwise; every run of
the second table is of 2026-12-20, at tt, on the schematic without mismatch, at reltol 1e-4,
chgtol 1e-15 with KLU (the sign-off tolerances until the failure note on the CI time-out; sign-off
now runs at reltol 3e-4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Tops tied to VCM_IN at transfer put 2C(VCM_IN - V_cm(t_s)) on each summing node. With four
       mux drains on SUM_P against one on SUM_N, about 1 fF of imbalance gave up to 13 ps per
       cycle; MIM mismatch gave 0.5 to 1.6 ps and let a live input through.
     - serious
     - Replica and reference tops are joined P to P and N to N, floating, so only the difference
       of the two samples moves charge. REF carries three dummy XFR drains so both buses see four.
     - zero_fast (no mismatch at tt: at tt the 0 ps read came to 3.0 mV and the +2 ps read to 5.7 mV, a residue of 2.2 ps per cycle (`signoff sim signoff/skewdet.toml zero_fast --corner tt --samples 0`, reltol 1e-4), so the row is open); a development run with INJ moved and a 0.2%
       cap offset: with INJ 0.3 ns earlier against t_s the residue was 3.2 ps, with INJ 0.3 ns later 0.37 ps (`signoff sim benches/dev/review.toml dr1_early` and `dr1_late` at tt, reltol 1e-5, chgtol 1e-15, run before the channel model was made bottom-plate sampled)
   * - DR2
     - Exchanging Cf_A and Cf_B switched different summing-node switches at each swap, about
       22 aC at 1 sigma over a 4-cycle read (1.8 ps per cycle).
     - serious
     - Cf stays fixed. The polarity reverses at the integrator input (-,+,+,- for injection
       +,-,+,-) and the read is R = X(N) - 2 X(N/2) + X(0).
     - int_caps and ota with the sequencer's phases and no injection: the two reads with INJ held low came to 22.5 aC and 37.2 aC of charge per side (`signoff sim benches/dev/review.toml dr2_no_injection --corner tt`, same conditions as DR1); 10 mismatch samples not run yet
   * - DR3
     - Later PHI_SH[k] edges inside the 80 ns transfer moved the sampling NMOS's channel charge
       through B into the summing node.
     - serious
     - ISO between B and the sampling NMOS opens at t_s + 10 ns, after B is on the driven summing
       node and before the next rising edge at t_s + 15 ns.
     - detect_fast, SUM_P and SUM_N across the PHI_SH1 edges: in a development run at tt (reltol 1e-4, internal nodes saved, not kept as a bench) the worst step of SUM_P - SUM_N across the four PHI_SH1 rising edges of a transfer was 43 uV at 1.5 ns after the edge, with ISO open at t_s + 10 ns
   * - DR4
     - Extra gate load on PHI_SH[k] delayed it 5 to 14 ps against PHI_REF, so both +2 and -2 ps
       read late.
     - serious
     - PHI_REF is one pulse per injection, driven through the same and2 and clock driver as
       PHI_SH[k] with a dummy channel load. Skew is the difference of the turn-off crossings at
       the two sampling gates.
     - detect_fast and zero_fast print the measured skew of each read: at 0 ps without mismatch the two gate crossings differed by 0.003 ps at tt (zero_fast, reltol 1e-4), under 0.05 ps
   * - DR5
     - A late rst_n release or a dropped clock moved INJ by 5 ns out of the ramp; chan and fast
       changing mid-read connected a stale cell.
     - serious
     - The counter is realigned to PHI_SH0 (the frame input) every frame; chan and fast are
       latched at the start of a read frame, and a change aborts at the next cycle boundary into
       reset and two warm-up cycles.
     - seq_tb (not built yet); detect_fast with rst_n one clock later: with rst_n released at 25 ns instead of 20 ns the reads kept the same cycle timing and came to -1.12 mV at +1.93 ps and 0.58 mV at -1.99 ps (`signoff sim benches/dev/review.toml dr5_late_release --corner tt`, before the channel change), the same sequence as the plain run; seq_tb covers the four reset phases
   * - DR6
     - Node X swings about 1.2 V and a 123 um2 R_CM pair (0.26% mismatch) gave 0.19 to 0.52 mV of
       differential disturbance at 1 sigma.
     - serious
     - Each R_CM is at least 2000 um2 of res_high_po, with C_S matched.
     - disturb (dv_held_mv), 10 mismatch samples at each corner: 16.7 mV at tt without mismatch, with V(X) from -0.23 to 1.95 V and VINP - VINN from -0.30 to 0.31 V (`signoff sim signoff/skewdet.toml disturb --corner tt --samples 0`, before the channel change); the row is open and the cause is the channel switch's bandwidth, see the failure notes
   * - DR7
     - The cells leave VIN and come back with old top voltages, about 2% of an input step.
     - serious
     - TRK closes only during the cell's own track pulse. disturb reports the kick (cells active
       against idle) beside the injection row.
     - disturb (kick_mv): kick_mv = 6.1 at tt (`signoff sim signoff/skewdet.toml kick --corner tt`, before the channel change). See R1.
   * - DR8
     - beta rises from 0.17 at transfer to about 0.45 at hold; 60 degrees at 0.17 became 41 at
       0.45.
     - serious
     - The OTA is compensated for the hold beta; ota_loop reports the worse of the two.
     - ota_loop: at tt pm_fast_deg 78.2, pm_slow_deg 76.5, pm_cm_fast_deg 64.1, pm_cm_slow_deg 77.2, each the worse of beta 0.17 and 0.45; at ff_125C_1v98 77.1, 75.5, 63.3, 70.7; at ss_n40C_1v62 the fast OTA has no gain and the bench gives no figure (`signoff sim signoff/skewdet.toml ota_loop --corner C`)
   * - DR9
     - At ff_125C_1v98 gm falls 19 to 25% and 0.1% settling took 89 to 95 ns.
     - serious
     - GBW at least 130 MHz in the fast setting.
     - int_step at tt: settle_ns = 43.5 at tt and 46.8 at ff_125C_1v98, 290 at ss_n40C_1v62 (`signoff sim signoff/skewdet.toml int_step --corner C`); the ff_125C_1v98 run comes with the corner work.
   * - DR10
     - At 70 dB the integrator leaks 0.16% per cycle and offset stops cancelling; a 0.25 ps budget
       passes ten samples with only 63% probability.
     - serious
     - DC gain at least 80 dB at every corner, offset sigma at most 2 mV, zero-skew budget 0.18 ps
       at 1 sigma.
     - ota_loop prints the DC gain: 81.1 dB fast and 80.9 dB slow at tt, 79.2 dB at ff_125C_1v98 (ota_loop as above); zero_fast.
   * - DR11
     - Mismatch rows judged at typical only, and a plan of about 390 CPU-minutes.
     - serious
     - Both mismatch rows list the three corners; the 0 ps and +2 ps reads share one transient.
     - signoff report lists three corners for zero_skew and disturbance; bench CPU times in the
       CI log: the whole `.ci/run` on 8 cores took 58.8 minutes and 451 CPU-minutes on 2026-12-19; one whole-circuit fast read pair costs about 8 to 10 CPU-minutes at reltol 1e-4, so CI is near the 60-minute aim and above the plan's 45
   * - DR12
     - inv_16 into 60 fF gives 25 mV/ps at ss, not 40.
     - minor
     - Budget at 25 mV/ps with W L at least 6 um2; the edge rate is a clock requirement.
     - zero_fast (corner work).
   * - DR13
     - 1 ohm in a cell's VIN or VCM_B path is 0.1 ps, which a C-only extraction can't see.
     - minor
     - Matched star routing and a resistance table in the layout notes.
     - layout notes (layout not drawn yet).
   * - DR14
     - 1024 cycles at 0.1 mV/ps/cycle is 102 mV per ps, and finite gain forgets half of it.
     - minor
     - Long records are sums of reads with a reset between them; the model clips at the swing.
     - model (not built yet).
   * - DR15
     - kT/C is 9.7 ps per cycle and the transfer adds as much; 256 reads give about 0.42 ps.
     - minor
     - The 0.3 ps stretch row needs S near 45 mV/ns.
     - model.resolution_ps (not built yet).
   * - DR16
     - The mid-ramp common mode rings for about ten injections after power-up or a speed change.
     - minor
     - A speed change forces reset and two warm-up cycles; joined tops make the ringing harmless
       for accuracy.
     - seq_tb (not built yet); detect benches start each read with two warm-up cycles.
   * - R1
     - With a live tone the cell tops hold the inverse of the present input when TRK closes. 100 fF
       per side moving up to 0.8 V differential on about 5.1 pF shifts the input by about 15 mV,
       and it recovers only through R_CM, so the channel holds the error in one sample of eight.
       The locked row compares injection on against off and does not see it.
     - serious
     - Still open. The fix needs the tops precharged to the present input before TRK closes (a
       buffer), which changes the architecture and goes through review first. The project's own
       row kick_held holds disturb.kick_mv to 0.4 mV and stays on the pending list until then.
     - disturb (kick_mv): kick_mv = 6.1 at tt, as for DR7
   * - R2
     - Injection +,-,+,- with polarity -,+,+,- steps X by -,-,+,+, so after four cycles X is back
       at X(0) and only the three-sample read shows a gain; the IP itself combines nothing.
     - serious
     - Still open. Polarity that follows every injection makes X(N) - X(0) grow, but then the OTA
       offset and the polarity switches' charge add in every cycle (about 6.7 mV per cycle per mV
       of offset), so it needs an auto-zeroed or chopped OTA. That is an architecture change and
       goes through review before design. Until then the read strobes mark X(0), X(N/2) and X(N)
       for the ADC, which combines them.
     - detect_fast prints the three samples of each read.
   * - R3
     - JP and JN float between transfers and keep the last sample; with a tone that inverts every
       cycle, joining moves the tops by about 36 mV, and a 0.2% P/N cap difference turns that into
       1.2 ps per cycle. zero_fast had no tone.
     - serious
     - zero_fast now runs with the 21.875 MHz tone during its judged reads, so the zero_skew row
       sees the case. Closing JOIN before tracking starts is the candidate fix.
     - zero_fast with tone: residue as for DR1 above
   * - R4
     - Nothing told the ADC's clock generator where to place PHI_REF for the latched channel; a
       PHI_REF placed from chan after a mid-read change reads about 1500 ps of false skew.
     - serious
     - The sequencer drives ref_win, three main clocks centred on the clock that must carry
       PHI_REF for the latched channel. The benches gate their reference strobe with it.
     - detect_fast and zero_fast (PHI_REF passes the ref_win gate); seq_tb (not built yet).


Second revision
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR17
     - The read was the three-point sum X(N) - 2X(N/2) + X(0), outside the IP (R2).
     - serious
     - POL follows the injection in every cycle and the read is X(N) - X(0).
     - detect_fast: X(4) - X(0) = +0.615 mV at +2.03 ps and -0.609 mV at -2.02 ps, sign_ok 1, gain
       0.0756 mV/ps/cycle (`signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0`)
   * - DR18
     - Once POL follows the injection the OTA offset accumulates with the signal.
     - serious
     - Input and output choppers on CHOP, toggled with POL outside the transfer; X(0) and X(N) in the
       same chop state. CHOP must be in step with POL (failure note on the chop phase).
     - whole circuit with the injection parked, no tone: -0.31 aC a side over four cycles
       (`signoff sim benches/dev/review.toml dr18_no_injection --corner tt --samples 0`); with CHOP
       opposite to POL it was 11.3 aC. int_caps and ota alone, 2 mV of offset added: 0.032 aC a side
       (`benches/dev/int_chop_residue.sp`). The three mismatch samples have not been run.
   * - DR19, DR21
     - The live input rode through the cells; floating J buses carried the last sample.
     - serious
     - The cells track common-mode taps. The J bus tracks CMT_F through the reference cell's own
       small pair and is released with it; each replica's pair holds a copy of the bus on CMT_R, so
       no node is shared by the two cells' tracking paths (failure notes on shared references and on
       the J bus and the local references).
     - zero_fast at 0 ps: with the tone -0.74 uV (0.007 ps); without the tone -0.43 uV (0.008 ps,
       `dr19_zero_no_tone`); without injection or tone -0.31 aC a side (DR18). The tone and the
       injection add nothing measurable at tt; the residue sits below the numerical spread of the
       reads (tolerance row). Those runs predate the J-bus tracking; with it, the 20 pF references
       and the refresh of row E1, zero_fast at 0 ps read 0.072 ps (`signoff sim signoff/skewdet.toml
       zero_fast --corner tt --samples 0`, 2026-12-20). On the current circuit at reltol 1e-4 it reads
       0.024 ps with the tone and 0.004 ps without it (`dr19_zero_no_tone`, 2026-12-20).
   * - DR20, DR27
     - The cells kicked the ADC's held samples (R1); a plain NMOS channel switch turned the injection
       into a differential error.
     - serious
     - Taps; bootstrapped bench channel (boost capacitor lifted by a follower of the input).
     - disturb, running against stopped: 0.545 mV (`signoff sim signoff/skewdet.toml disturb
       --corner tt --samples 0`); cells alone 0.065 mV, injection alone 0.57 mV
       (`benches/dev/inj.toml` inj_disturb_cells, inj_disturb_inj). Open, see the pending list.
   * - DR22
     - The clock generator did not know where to place PHI_REF (R4).
     - serious
     - REF_WIN, three main clocks around the reference clock of the latched channel.
     - seq_tb: 0 failures in 7345 checks, REF_WIN among them (`signoff sim signoff/skewdet.toml
       seq_tb`).
   * - DR23, DR26
     - Mid-rail switches do not conduct at ss_n40C_1v62; the OTA had no headroom there.
     - serious
     - Taps, B, SUM and the J bus near VCM_B; VOCM moved to VDDA/4 with a cascoded input pair and a
       low-threshold CMFB.
     - int_caps switches (`benches/dev/int_switch_ron.sp`, gates at the supply, VDDA/4 +- 150 mV):
       W=1 switches 1.23 to 1.95 kOhm at tt and 1.46 to 3.68 kOhm at ss_n40C_1v62; the W=4 output
       chopper 0.28 to 0.42 and 0.32 to 0.68 kOhm. V_DS - V_DSAT (`int_margins.sp`, in reset): the
       smallest at tt is the CMFB sense pair, 87 mV fast; at ss_n40C_1v62 the fast copy sits in its
       starved state with the tail in triode (-125 mV). Open for the corner work.
   * - DR24
     - Tracking ended a logic gate after t_s.
     - serious
     - The top-side track switch takes the cell's clock through a transmission gate on EN (the gate
       and the switches' gates set the delay), and EN's switch sits on the tap side.
     - track switches open 26.4 ps after the sampling switch at tt, 37.5 ps at ss_n40C_1v62 and
       21.1 ps at ff_125C_1v98 (`signoff sim benches/dev/top.toml sw_timing --corner C --samples 0`)
   * - DR25
     - The summing-node common mode drifts; only reset sets it.
     - serious
     - A half-size dummy on the sampling switch over-compensated (failure note on the dummy); it is
       gone. The J bus that tracks CMT_F brought the drift under 30 mV. A switched-capacitor refresh
       was built and taken out again, because its charge reached Cf without passing the polarity
       switches (failure note on the unchopped refresh, row E1).
     - detect_fast: 31 mV over a read before the J-bus changes, 23.7 mV with them (sum_cm_drift_mv,
       `signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0`, 2026-12-20); the
       refresh gave 19.2 mV alone and 14.8 mV with the J bus.
   * - DR28
     - The CPU budget cannot meet 30 minutes.
     - serious
     - KLU; one transient per bench; bench clock drivers of two multi-finger devices; only the
       nodes the figures need saved.
     - README table of CPU minutes. In the clean-clone CI of 1cdd98b (2026-12-20, eight runs on
       the 8 cores) a fast whole-circuit run took about 26 CPU-minutes and a slow one 64 at tt; only
       KLU cut time without moving reads (failure note on run time). A profile of a 170 ns slice puts
       half of the device-load time in the bench's channel loads and a third in the IP's kit phase
       buffers (`signoff sim benches/dev/cpu.toml profile_fast`). Open.
   * - DR29
     - The first plan's MIM mismatch was six times too small.
     - serious
     - Budget redone with the kit's figures; cap mismatch terms either cancel by polarity or ride on
       the taps' small motion.
     - zero_fast with ten mismatch samples at each corner: not run on the second revision.
   * - DR30
     - Two cells sampling one node interact.
     - serious
     - A tap each; each cell samples against its own local reference (2 pF behind 1 kOhm), since a
       shared VCM_B coupled the cells as a shared tap would; no node that both cells' tracking paths
       touch (failure note on shared references).
     - INJ moved by -0.3, 0 and +0.3 ns: fast gain 0.148, 0.0756 and 0.089; slow gain 0.198, 0.0774
       and 0.061 (`signoff sim benches/dev/review.toml inj_early_fast`, `inj_late_fast`,
       `inj_early_slow`, `inj_late_slow`, and detect_fast and detect_slow), outside +-20%. With the
       129 mV ramp (failure note on the ramp window) the fast gain moved by +2.5% early and -4.7%
       late (same commands, 2026-12-20, before the J-bus changes). On the current circuit the slow
       gain moved by +2.6% early (0.0956) and -3.2% late (0.0902) against 0.0932 (same commands at
       reltol 1e-4, 2026-12-20), and the fast gain by +1.8% early (0.0994) and -3.1% late
       (0.0946) against 0.0976, with delta 28.8/10.0 mV early and 10.4/28.0 mV late (rise/fall).
       Met at tt; the sweep at ss_n40C_1v62 and ff_125C_1v98 has not been run.
   * - DR31
     - The summing-node common mode leaks into the read through the bus difference.
     - serious
     - REF carries copies of the idle replicas' XFR devices; the small-signal capacitances of REP
       and REF agree within 0.4 aF idle and 0.7 aF during a transfer.
     - `signoff sim benches/dev/top.toml bus_cap --corner tt --samples 0`: 17.2056 and 17.2052 fF
       idle, 86.178 and 86.178 fF transferring; zero_fast as for DR19.
   * - DR32
     - TRK's charge reaches the joined network and follows delta.
     - serious
     - Half-size dummies on the tops, driven by the inverted track gate.
     - needs mismatch samples; not run.
   * - DR36
     - Separate taps drift apart.
     - serious
     - R_L of 5 kOhm ties the taps; the benches judge the tap levels at every t_s.
     - detect_fast: the two taps agree at t_s within 0.2 mV and their slopes within 0.2%; their
       levels still change by up to 50 uV a cycle in the judged frames (tap_step_uv), against 10 uV,
       and by 84 uV with the J-bus changes (detect_fast at tt, 2026-12-20).
       Two frames at +2 ps read 12.15 and 11.91 aC a side, 2% apart (`read_repeat`), and 11.80 and
       11.72 aC, 0.7% apart, on the current circuit (`read_repeat`, reltol 1e-4, 2026-12-20). The
       tap step itself depends on the solver tolerance (224 uV at reltol 1e-5; failure note on the
       CI time-out). Open.
   * - DR37
     - Unequal tap loads turn delta into skew.
     - serious
     - CMT_F carries copies of the three idle replicas' tap switches.
     - slope mismatch of the taps at t_s 0.19% (detect_fast, slope_mismatch_pct), 0.52% with the J
       bus and its copy (2026-12-20).
   * - DR38
     - The common mode's own high-pass makes delta large.
     - serious
     - R_CM 1.38 MOhm with 14 pF of C_CP, R_T 2 MOhm, a parked driver so the injection starts from
       a half step, and an RC delay that centres the ramp on t_s.
     - delta at t_s +22.7 mV rising and +13.2 mV falling, slopes +32.6 and -29.0 mV/ns (detect_fast);
       +23.8 and +14.9 mV slow (detect_slow). With a 129 mV ramp started 1.4 ns before t_s the two
       directions agree within 0.7 mV, +19.6 and +19.0 mV (detect_fast at tt, 2026-12-20); the common
       part is the track switches' channel charge while the cells track (attempts on delta). Open.
   * - DR33, DR34, DR35
     - EN stayed on; confidence over thirty samples; reset fought the OTA.
     - minor
     - EN off with ISO at t_s + 10 ns; budget 0.16 ps; reset shorts each Cf so the OTA sits in unity
       gain.
     - seq_tb checks EN against ISO; int_step: X in reset -2.0 mV (its 2 mV bench offset) and no
       step outside 0.1 mV after release (`signoff sim signoff/skewdet.toml int_step --corner tt`).
   * - Tolerances
     - CI ran at reltol 1e-4 and now runs at 3e-4; a development run at reltol 1e-5 must agree
       within 0.1 ps on zero_fast.
     - serious
     - A 2 ps time grid over every sampling window in the harness (failure note on the grid): the
       solver's own steps at the two edges moved a +2 ps read by up to 25%.
     - zero_fast without mismatch: 0.028 ps at reltol 1e-5 and chgtol 1e-16 against 0.007 ps at the
       sign-off tolerances (`signoff sim benches/dev/tight.toml zero_fast --corner tt --samples 0`),
       within 0.1 ps. detect_fast gain 0.1015 at reltol 1e-5 against 0.0959 at the sign-off
       tolerances with the grid and 0.0756 without it. The INJ sweep and the reads against skew of
       DR30 were run without the grid; the reads against skew were run again with it at reltol 1e-4
       (`signoff sim benches/dev/review.toml read_skew_4` and `read_skew_1`, and detect_fast and
       zero_fast, 2026-12-20): at -3.98, -1.99, -1.00, 0.00, +0.99, +1.99 and +3.98 ps they read
       -1.564, -0.769, -0.381, +0.009, +0.393, +0.785 and +1.548 mV, a line of 0.0977 mV/ps/cycle
       with residuals under 0.012 mV and single-point gains within 2.1% of it. On the current circuit
       (failure note on the CI time-out):
       reads' offset 0.029 ps at reltol 1e-5, 0.023 at 1e-4 and 0.072 at 3e-4 (detect_fast), and
       zero_fast at 0 ps without mismatch 0.008 ps at reltol 1e-5 and chgtol 1e-16 (`signoff sim
       benches/dev/tight.toml zero_fast --corner tt --samples 0`, 2026-12-20), 0.024 ps at 1e-4 and
       0.063 ps at 3e-4, within 0.1 ps. Under mismatch the first two tt
       samples' residues are within 0.06 ps of reltol 1e-5 at 1e-4 but up to 0.84 ps off at 3e-4
       (same failure note), so zero_fast under mismatch is not judged to better than about 1 ps in
       sign-off until it runs at 1e-4 again: open.

Review of the changes made while building
-----------------------------------------

The changes made to the second revision while it was built (a sampling reference per cell, no J-bus
tracking, the EN-gated top-side track switch, the W clamp, no sampling-switch dummy, CHOP equal to
POL, the injection park and the RC-delayed driver) were reviewed afterwards by one reader who had
only the specification, the plan and a list of the changes. The reader worked hand estimates and a
small common-mode model; no circuit was simulated in the review. C2, C4, C5 and C7 were then
built, and C3's refresh was built and taken out again (row E1); the last column gives their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix proposed
     - Test or run
   * - C1
     - The reader took the driver's dump switches to carry its 1.3 mA at all times, which would break
       the 400 uA row.
     - none
     - No fix: the dump carries the current only between INJ and its delayed copy.
     - detect_fast: idd_ua 183 at tt, with inj_net on VDDA.
   * - C2
     - A sampling reference per cell takes the cell's own tracking charge (about 4 fC while the tap
       moves 42 mV before t_s), so VL sits about 1.7 mV off at t_s with the sign of the ramp; what was
       common to both cells on VCM_B now differs by the cells' mismatch, about 0.3 to 0.5 ps a cycle.
     - serious
     - C_VL near 20 pF (a MOS capacitor), or VL from a low-impedance source, and R_VL sized for
       matching.
     - Built: 20 pF of NMOS gate behind 1 kOhm of res_high_po at 100 um2. VL at t_s +0.77 mV from
       VCM_B against -8.83 mV before (`signoff sim benches/dev/top.toml sw_timing --corner tt
       --samples 0`, 2026-12-20). The first tt mismatch sample of zero_fast read 1.91 ps against 5.22
       ps before; no more samples were run outside CI.
   * - C3
     - The summing-node drift (31 mV a read) with the tops' 75 fF to ground and 0.4 fF of cap
       mismatch per line gives about 3.7 aC a read, 0.31 ps a cycle, 0.39 at ff.
     - serious
     - Build the switched-capacitor refresh, so the step is the same every cycle.
     - Built, then taken out (row E1); the drift is under 30 mV without it (row DR25).
   * - C4
     - The ramp midpoint leads its centre by the source impedance times C_CP (about 0.7 ns), so a
       small delta and a +-1 ns linear margin cannot both hold; INJ 0.5 ns late raises the slope at
       t_s by about 50%.
     - serious
     - A longer ramp (about 130 mV at the taps) with t_s on its midpoint, or the plan's fallback of a
       bootstrapped track gate.
     - Built: a 129 mV ramp that starts 1.35 and 1.45 ns before t_s; the fast INJ sweep within 5%
       (row DR30).
   * - C5
     - The floating J bus holds last cycle's tap level; at JOIN about 90 to 180 aC land on the tops,
       0.1 to 0.2 ps a cycle through cap mismatch.
     - serious
     - Track the bus on CMT_F through its own small switch on PHI_REF, with an equal static dummy load
       on CMT_R, and balance the clock loads.
     - Built, with a clocked copy of the bus on CMT_R in place of a static load, because the J bus
       draws its charge at every clock edge. Every cell also joins its tops to its own bus output, so
       the two buses leave each transfer at one level. detect_fast at tt: +0.804 and -0.754 mV at
       +-2 ps, 0.072 ps at 0 ps in zero_fast (2026-12-20, with the refresh of row E1). A fixed 0.47 mV remains between CMT_R and
       CMT_F at t_s, read as the JOIN switches' charge landing three halves on the J bus and one on
       the copy (failure note on the J bus and the local references); not yet mended.
   * - C6
     - Tracking lag 18 ps at tt and 24 ps at ss against 10 ps; track switches open 37 ps after the
       sampling switch at ss.
     - minor
     - A wider ISO, or a new budget line.
     - sw_timing at each corner (DR24 row).
   * - C7
     - The channel's clock carries the track-switch gates and the gate of the transmission gate only
       while its replica is enabled, moving that channel's edge by an estimated 3 to 5 ps on that
       sample.
     - minor
     - A dummy gate load switched in while EN is low.
     - Built: the channel's edge moves by 0.71 ps between idle and enabled against 9.1 ps before
       (sw_timing at tt, 2026-12-20).
   * - C8
     - The reset's unity-gain loop is the highest feedback factor and is not in ota_loop.
     - minor
     - Add the reset loop, both CHOP states, to ota_loop.
     - ota_loop's reset copies, both speeds and CHOP states, in every margin (row F11).

Review of the second round of changes
-------------------------------------

The J-bus tracking, the 20 pF local references, the idle clock load, the summing-node refresh, the
longer injection ramp and the tap-side dummy trial were examined by one more reader who had only the
specification, the plan and a list of the changes with their figures at tt. The reader worked hand
estimates and a small numpy model of the read under cap mismatch; no circuit was simulated in the
review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The refresh caps join the summing nodes about 80 mV from their reset level and hand over
       about 1.6 fC a side every cycle without passing the polarity switches, so the P and N caps'
       mismatch (0.9% at 20 fF) leaves about 14 aC a cycle in X, 3.3 ps a cycle at one sigma.
     - serious
     - The refresh is taken out (failure note on the unchopped refresh). A refresh that comes back
       hands its charge over through the polarity switches or alternates each cap between the sides.
     - zero_fast with ten mismatch samples at each corner, in CI without the refresh.
   * - E2
     - A summing-node common-mode move v between X(0) and X(N) gives v times the Cf mismatch (0.72%
       at 30 fF) in X: 0.28 ps a cycle at 15 mV, about 0.45 ps at 24 mV. The plan's 30 mV is ten
       times too loose for its own zero-skew sum.
     - serious
     - Hold the summing-node common mode at one level at X(0) and X(N), for example a refresh towards
       VCM_B through the polarity switches, or strobe X(0) after the common mode has settled.
     - Open; zero_fast with mismatch printing the summing-node common mode at both strobes.
   * - E3
     - The held samples' disturbance grew with the longer ramp, 0.706 mV against 0.545 mV and the
       0.4 mV limit. A ramp of about 20 mV/ns and 52 mV would give an estimated 0.28 to 0.37 mV at a
       gain near 0.065 mV/ps/cycle.
     - serious
     - Trade step and slope against the gain and kT/C rows.
     - Open; disturb at tt at two or three step sizes with C_S fixed.
   * - E4
     - The taps' slope difference (0.52%, about 12 fF of load) times the alternating part of delta
       is skew: 0.05 ps at tt, but the +-0.3 ns INJ sweep moves that part by about 9 mV, 1.6 ps a
       cycle. The sweep recorded only the gain.
     - serious
     - Load CMT_F with three whole copies of the cell with EN held low, so every device added to the
       cell lands on both taps; make the INJ timing follow t_s.
     - Open; zero_fast at INJ -0.3, 0 and +0.3 ns printing the residue and delta's two parts.
   * - E5
     - At the start of tracking the tops and both buses return from the last sample and take a charge
       from each tap whose sign follows the injection; R_L leaves 61% of any difference between the
       two taps' paths at t_s, so each fF of difference is about 0.55 ps a cycle.
     - serious (not sized by hand)
     - Cut R_L's time constant to about 2 ns; draw the J bus and its copy as copies.
     - Open; zero_fast with 1 fF planted on the bus copy, on a copy of the netlist.
   * - E6
     - The taps still move 84 uV a cycle in the judged frames, so the fixed 0.47 mV between them
       cancels only while it stays constant within about 1%.
     - minor
     - Settle the frames (pending row on tap settling).
     - Open.
   * - E7
     - The idle clock load must copy every gate that CKD carries, the J pair and the CKDB inverter
       included, or the channel edge moves by about 1 ps between enabled and idle.
     - minor
     - The copy holds the gates on CKD; CKD is pulled low by MPD while EN is low.
     - sw_timing at tt: 0.71 ps between idle and enabled (2026-12-20).
   * - E8
     - The local references' MOS caps sit on VDDA, so a VDDA dip that follows the injection enters
       every VL, about 1 ps a cycle per 7.5 mV through cap mismatch; an ideal VDDA cannot show it.
     - minor
     - Refer the cap to VSSA, or show the effect with a realistic supply impedance.
     - Open.
   * - E9
     - The tap-side dummy trial added about 265 fF of on-channel load, about the 9% slope difference
       seen, and its 4.6 ps offset fits 9% of delta's alternating part.
     - none (trial not kept)
     - The dummies were not kept (attempts on delta).
     - detect_fast at tt with the trial: sign_ok 0 (2026-12-20).

Corner work
-----------

The cases below came from the runs at ss_n40C_1v62 and ff_125C_1v98, the crossed corners
(doc/attempts/crossings.md) and the first drawn blocks. They changed no part of the architecture,
so no new review of the plan was made. Every run is of 2026-12-21 (from row F11 on, 2026-12-22),
with the sign-off options of signoff/skewdet.toml unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ss_n40C_1v62 the fast OTA's pfet_01v8 pair needs about 1.1 V of source-gate voltage, so
       its tail sat at 1.6 V in triode and the operating point had no gain (DR26). detect_fast read
       -0.179 mV/ps/cycle there, the fast common-mode margin was -41 deg, settling 290 ns.
     - serious
     - pfet_01v8_lvt pair 30/1 um with its body on VDDA, nfet_01v8_lvt drivers, cascodes removed
       (failure note on the input pair at the slow corner). DC gain falls to 68 to 70 dB against the
       plan's 80 dB (pending row ota-dc-gain).
     - ota_loop, int_step, startup at every corner; int_margins at ss_n40C_1v62 (least margin
       223 mV); all in that failure note.
   * - F2
     - With the low-threshold pair, the pfet_01v8 input-range clamps no longer turn on before the
       pair turns off at -40 C: startup at ss transistors with low resistors and caps latched the fast
       OTA with its outputs at 1.03 V.
     - serious
     - Clamps of the pair's device type and body (pfet_01v8_lvt 2/1 um, body on VDDA).
     - startup at ss_n40C_1v62_rclow of benches/dev/crossings.toml: 0.59 us.
   * - F3
     - The sampling edges at ss_n40C_1v62 cross at 80.40 ns, after the 2 ps grid window; with the
       rising tap at 83 mV/ns the solver's own steps flipped the read's sign (-0.194 mV/ps/cycle).
     - serious
     - Grid window 80.05 to 80.55 ns on odd picoseconds (failure note on the grid window at the
       slow corner).
     - detect_fast at tt and ss_n40C_1v62 on a copy with the new window: 0.0973 and 0.0684
       mV/ps/cycle; every whole-circuit bench at every corner with it before CI (README table).
   * - F4
     - The drawn OTA's CMC net runs from the CMFB at one end to the first-stage loads in the middle
       (18.4 fF), and its common-mode margin falls to 55.6 deg at tt and 43.6 deg at ss_n40C_1v62
       (ota_loop on the extracted OTA, signoff/ota.toml), under the 60 deg of ota_cm_pm_fast.
     - serious
     - Most of the loss was the bench: every copy in ota_loop shared one FAST buffer, and the drawn
       FAST track coupled 2.19 fF to OUTP against 0.19 fF to OUTN, so the differential copies' large
       signal reached the common-mode copies. FAST now runs between VDDA and FASTB with equal
       coupling to both outputs, and every copy in the bench buffers its own FAST and CHOP (failure
       note on the shared FAST line).
     - ota_loop on the extracted OTA at three corners: common-mode margins 73.4 to 74.4 deg fast and
       74.8 to 78.3 deg slow (`signoff sim` on a copy of signoff/skewdet.toml with the OTA drawn,
       2026-12-21); the schematic's figures are unchanged by the bench change.
   * - F5
     - The fast first stage's current balance has little room at ff_125C_1v98: drawing MT2 as three
       5 um fingers (an exact 3:1 copy of the PB diode) let the pair's current exceed what the
       fixed loads and the CMFB can sink, and the fast OTA's outputs fell to 84 mV (failure note on
       the fingered tail).
     - serious (not sized yet)
     - Fixed loads re-balanced over the corners (row F13); the fingered tail and mismatch not
       rerun on them (pending row ota-balance).
     - ota_loop with MT2 split on a copy of the netlist, 27.5 dB fast at ff_125C_1v98.
   * - F6
     - Magic extracts 2.85 fF between each Cf's plates beside the MIM device, about 9% of Cf; the
       whole-circuit gain at tt falls from 0.0973 to 0.0907 mV/ps/cycle with int_caps extracted.
       Whether the MIM model already holds this fringe was not checked.
     - minor
     - Open (pending row int_caps-cf-fringe).
     - detect_fast at tt with int_caps extracted.
   * - F7
     - With the drawn OTA in the whole detector's configuration, int_step settles to 0.1% in 67.6 ns
       at tt, 59.9 ns at ss_n40C_1v62 and 97.5 ns at ff_125C_1v98, against 80 ns (schematic OTA:
       54.4, 48.9 and 61.5 ns).
     - serious
     - INN ran beside VOCM (7.44 fF against 0.06 fF on INP), so the inputs' common-mode drift after
       the step reached the output as a differential tail, and both input tracks ran the width of
       the block. The input tracks now stop at the pair between two VDDA shields (failure note on
       the input wiring). The whole detector now simulates the drawn OTA.
     - int_step with the OTA and int_caps drawn: 61.7, 55.4 and 70.0 ns at tt, ss_n40C_1v62 and
       ff_125C_1v98 (`signoff sim` on a copy of signoff/skewdet.toml with the OTA drawn, 2026-12-21);
       every whole-circuit row in the clean-clone CI run named in the README.
   * - F8
     - Under mismatch the zero-skew residue is tens of ps (1.29 to 49.2 ps at tt in the CI of
       58457a3). Switching off the mismatch of one part at a time on two tt samples (21.5 and
       1.36 ps with all of it) left 23.3/1.04 ps without the OTA's, 20.9/1.19 without sw_array's,
       19.7/1.14 without inj_net's and 26.4/3.28 without the bench's, but 0.40/0.57 ps without any
       mismatch inside the IP. The residue therefore comes from int_caps, the bias cell or the
       phase buffers; POL and CHOP toggle together, so switch-charge mismatch in the polarity
       switches or choppers would add up like the signal.
     - serious
     - Open: find the part by switching its mismatch on alone, then make its charge alternate
       against the signal (for example CHOP on a pattern that is not in step with POL) or match it.
     - zero_fast at tt, seeds 1 and 2, with `.param mismatch_factor=0` in one subcircuit of a copy
       (`doc/attempts/zero_skew.md`, 2026-12-21).
   * - F9
     - The planted OTA fault shrinks the Miller caps in cells/ota.sch. Once the whole detector
       simulated the drawn OTA, the patched schematic no longer reached any of its benches, and the
       clean-clone CI of c2e21e5 ended SIGNOFF FAIL on that fault alone.
     - serious (for sign-off)
     - The fault belongs to signoff/ota.toml, where LVS of the drawn OTA against the patched
       schematic fails; the detector's extra typical-corner row that served the fault is gone.
     - `signoff run signoff/ota.toml -j 4` on a copy of the project, 2026-12-21: SIGNOFF PASS with
       the fault caught.
   * - F10
     - INJ at the pins as timed: fast gain 2.17 times typical at ss_n40C_1v62, ramp starting
       0.23 ns before t_s.
     - serious
     - INJ through the harness's clock driver; R_DLY 8.5 kOhm (failure note on the ramp delay over
       corners).
     - detect_fast, inj_ramp crossings.
   * - F11
     - Reset loop: margin 30.0 deg at tt.
     - serious
     - Pair 18/0.6, drivers, loads L 0.5, nulling 0.35 x 7, Miller 7 x 7, MR 3 um, less FP wiring
       (failure note on the phase margin in reset).
     - ota_loop, both cells drawn; crossings.
   * - F12
     - Step at 1.62 V, 125 C: 91.2 ns (ss), 81.1 (tt).
     - serious
     - OTA of row F11; both corners added to signoff/int_caps.toml (failure note on the step at
       low supply and heat).
     - int_caps.toml, OTA drawn.
   * - F13
     - Reset output common mode 135 mV under VOCM (ss_125C_1v62); start-up fails.
     - serious
     - Fast fixed loads 4.1 to 4.4 um: CMFB mid-range at tt (failure note on the output common
       mode when hot).
     - startup, int_margins at fifteen corners; int_caps.toml.
