# CI did not finish within its 120 minutes

The project's CI of commit 1cdd98b did not end within its 7200 s. One whole-circuit fast run (detect_fast
or one zero_fast sample) took 1374 CPU-seconds at tt with seven runs sharing the 8 cores, and CI makes
about 41 such runs (30 zero_fast samples, three detect_fast and three detect_slow runs, each slow run
about 2.7 fast ones) besides 30 disturb samples.

## Where the time goes

`benches/dev/profile_fast.sp` (the first 480 ns of detect_fast, `signoff sim benches/dev/cpu.toml
profile_fast --corner tt --samples 0`, 2026-12-20, alone on the machine, reltol 1e-4) took 240
CPU-seconds: 64,474 Newton iterations over 14,086 accepted and 4,102 rejected time points, with 75% of
the time spent loading the device equations. The netlist has 605 MOSFETs: 198 in sw_array, 56 in
inj_net, 30 in int_caps, 38 in the OTA, 10 in the bias, 124 in the IP's 26 kit phase buffers, and 149
in the bench (105 in the five channel loads, 20 in the clock drivers, 24 in the kit and2 gates). About
110 points fall in every 5 ns slot, most of them in the 0.6 ns after each channel clock edge, and the
sampling window adds about 2,300 points to every fast cycle.

The same slice with one change at a time (eight runs sharing the machine, Newton iterations against
64,474):

| change | iterations |
|---|---|
| reltol 3e-4 | 45,387 |
| reltol 1e-3 | 31,391 |
| chgtol 1e-14 | 45,770 |
| chgtol 3e-15 | 55,233 |
| xtrtol 20 in place of 7 | 48,077 |
| xmu 0.4, vntol 1e-6 or abstol 1e-10 | 63,153 to 64,010 |
| Gear integration | slower: still at 245 ns after nine minutes, stopped |
| no sampling-window grid | 59,473 |
| the four channel loads other than channel 1 left out, 1.5 pF on each input instead | 52,861 |

Only the truncation-error controls (reltol, chgtol, xtrtol) move the count by much. The channel loads
stay: the other channels' track and hold kicks reach the taps through the input common mode, which is
held only through megohms, so they are part of what the taps do at t_s.

## What the truncation control does to the reads

Whole detect_fast and zero_fast runs at tt without mismatch (`signoff sim` on copies of
`signoff/skewdet.toml` that differ only in `[spice] options` or in the deck's xtrtol, 2026-12-20, five
to eight runs sharing the machine):

| reltol, chgtol, xtrtol | gain | read at +2 ps (mV) | read at -2 ps (mV) | residue_tone_ps | zero_fast read at 0 ps (mV) | residue_ps | CPU s (detect_fast, zero_fast) |
|---|---|---|---|---|---|---|---|
| 1e-5, 1e-16, 7 | | | | | -0.004 | 0.008 | 4065 (zero_fast, `benches/dev/tight.toml`) |
| 1e-5, 1e-15, 7 | 0.0983 | 0.771 | -0.795 | 0.029 | | | 2628 |
| 1e-4, 1e-15, 7 | 0.0976 | 0.785 | -0.769 | 0.023 | 0.009 | 0.024 | 1374, 1372 |
| 3e-4, 1e-15, 7 | 0.0973 | 0.746 | -0.803 | 0.072 | -0.025 | 0.063 | 996, 859 |
| 3e-4, 3e-15, 7 | 0.0966 | 0.809 | -0.730 | 0.104 | 0.043 | 0.114 | 873, 872 |
| 3e-4, 1e-15, 14 | 0.0969 | 0.700 | -0.843 | 0.184 | -0.068 | 0.175 | 709, 681 |
| 1e-3, 1e-15, 7 | 0.0979 | 0.881 | -0.678 | 0.261 | 0.105 | 0.270 | 720, 712 |

The gain hardly moves, but the reads' common offset does, by 0.26 ps at reltol 1e-3. At reltol 3e-4
with chgtol 1e-15 the offset stays within 0.06 ps of the reltol 1e-5 runs, about a tenth of the
zero-skew limit, and the reads within 0.03 mV. The tap step per cycle is the figure most sensitive to the
tolerances: 224 uV at reltol 1e-5 against 83 uV at 1e-4 and 3e-4.

Under mismatch the offset moves more. The first two tt samples of zero_fast (`signoff sim` on the
same copies, `zero_fast --corner tt --samples 2`, 2026-12-20; reltol 1e-4 from the CI run of 1cdd98b)
read as follows at 0 and +2 ps:

| reltol | sample 1 reads (mV) | residue_ps | sample 2 reads (mV) | residue_ps |
|---|---|---|---|---|
| 1e-5 | 3.966, 4.707 | 15.94 | -6.528, -5.744 | 9.00 |
| 1e-4 | 3.929, 4.667 | 15.88 | -6.536, -5.753 | 9.03 |
| 3e-4 | 4.276, 5.016 | 16.78 | -6.616, -5.839 | 9.37 |

Both reads of a sample move together, so the error lands whole in the residue: within 0.06 ps of
reltol 1e-5 at 1e-4, but up to 0.84 ps at 3e-4. That does not change a verdict while the residues are
9 to 55 ps, but a zero_fast figure under mismatch at reltol 3e-4 is not good to better than about
1 ps, so the row cannot be judged met at this setting: zero_fast goes back to reltol 1e-4 or tighter
before its residues near the limit of 0.5 ps.

The disturbance is more sensitive still, because it reads a channel's held sample to 0.01 mV on
0.26 V. disturb at tt without mismatch (same kind of copies, 2026-12-20) read 0.763 mV at reltol
1e-5, 0.769 mV at 1e-4 and 0.944 mV at 3e-4; with a 2 ps grid over channel 0's sampling windows it
read 0.829 mV at 3e-4, still 0.07 mV off, and 0.734 mV at 1e-4.

## Fix

Sign-off runs at reltol 3e-4, vntol 1e-7, abstol 1e-12, chgtol 1e-15 with KLU, and
`benches/dev/cpu.toml` with it. The disturb deck sets reltol 1e-4 for itself. The development
configurations keep reltol 1e-4, under which their recorded runs were made.

The trade is made for CI's time limit: at reltol 1e-4 the CI of 1cdd98b did not finish, and
zero_fast's thirty samples are about three quarters of CI. It does not bring CI under 200
CPU-minutes: a fast run still costs about 15 CPU-minutes, against the aims of 4 for detect_fast and
2.5 for a zero_fast sample, and the cost is set by the truncation error after each channel clock
edge. The pending row ci-time keeps the figure.
