# pearl-skew

pearl-skew is the background timing-skew detector of a 4-channel time-interleaved SAR ADC on
SKY130 (sky130A, 1.8 V devices), with each channel at 50 MS/s from a 200 MHz main clock. It
measures how far one channel's sampling edge sits from a central reference edge while the ADC
converts, and delivers the result as an analog integrator output.

## How it works

A reference clock is injected into the common mode of the AC-coupled input. A current-starved
driver, started through a short RC delay, drives node X between the two common-mode resistors, so
the taps ramp by 120 to 155 mV at 26 to 38 mV/ns. Each ramp begins with a step of about 25 mV, the
driver's current through the coupling caps into the 50 ohm source. Over the locked corners, every
crossing of supply and temperature and the two of passives against transistors, the ramp starts 1.0
to 1.9 ns before t_s, so t_s lies past that step on the straight part of the ramp
(`benches/dev/inj_ramp.sp`, `doc/attempts/crossings.md`). The cells never see the differential
input. They track two common-mode taps, each the midpoint of a pair of 2 pF MIM caps from VINP and
VINN: CMT_R for the four replica cells and CMT_F for the reference cell. Each tap is held at VCM_B
through 2 MOhm, and the two are tied by a 5 kOhm link so that their levels stay together.

A replica cell on the channel's own sampling clock PHI_SH[k] and the reference cell on the central
strobe PHI_REF sample their taps on their bottom plates, each against its own local reference (20 pF
of NMOS gate behind 1 kOhm from VCM_B). A skew of t between the two edges becomes a difference of S t
between the two samples. After sampling, the replica's and the reference's tops are joined P to P and
N to N through the J bus, so the two cells act as two capacitors in series between the integrator's
summing nodes, and charge flows only in proportion to the difference of their samples. While the
cells track, the J bus tracks CMT_F through the reference cell's own small switch pair, and each
replica's pair holds a copy of the bus on CMT_R, so both taps and all five clocks carry the same
load.

The injection alternates every cycle and the polarity switches ahead of the fully differential
integrator follow it, so the skew charge adds up in the integrator. The OTA is chopped at the cycle
rate by choppers at its inputs and outputs, so its offset alternates and cancels over each pair of
cycles. A read frame is one reset cycle, one warm-up cycle and N read cycles (4 fast, 2 slow); the
read is R = X(N) - X(0) with X = OUTP - OUTN, both taken in the same chop state. R is positive when
the channel samples late, and the gain is R / (N t).

```
 INP --50R--| C_CP |--+-- VINP ------------+-----------+-----> four ADC channels
                      |                    |           |
                 R_CM || C_S              C_T         C_T
                      |                    |           |
 INJ -> RC delay -> driver --| C_INJ |-- X          CMT_R --R_L-- CMT_F     (each R_T to VCM_B)
                      |                    |           |
                 R_CM || C_S              C_T         C_T
                      |                    |           |
 INN --50R--| C_CP |--+-- VINN ------------+-----------+----->
                 sw_array: replicas 0..3 on CMT_R, reference on CMT_F, 4:1 mux onto REP, REF
                 REP, REF --> int_caps (polarity, choppers, Cf, reset) <--> ota --> OUTP, OUTN
 IREF -> bias -> OTA and injection currents, VOCM, VCM_B      sequencer -> phases, polarity, strobes
```

| Cell | Source | Contents |
|---|---|---|
| `inj_net` | `cells/inj_net.sch` | coupling caps, common-mode resistors and bridge caps, RC-delayed current-starved injection driver with its park, the two common-mode taps |
| `sw_array` | `cells/sw_array.sch`, `cells/sw_cell.sch` | five copies of one sampling cell, the idle replicas' tap loads copied onto CMT_F, REF's dummy transfer drains, the J bus and its copy with their drains |
| `int_caps` | `cells/int_caps.sch` | polarity switches, input and output choppers, feedback caps, reset |
| `ota` | `cells/ota.sch` | two-stage Miller OTA with a low-threshold PMOS input pair and common-mode feedback, two speeds |
| `bias` | `cells/bias.sch` | current mirrors from IREF, VOCM and VCM_B dividers (both VDDA/4) |
| `skewdet` | `spice/skewdet.spice` | top level: the five cells and the kit buffers that drive the phases |
| `sequencer` | `rtl/sequencer.sv` | cycle counter, phases, polarity, chop, reset and read strobes |

## Timing

A fast cycle is 32 main clocks (160 ns) and a slow one is 128 (640 ns). Times are relative to t_s,
the falling edge of the channel's PHI_SH.

| Signal | On | Off |
|---|---|---|
| INJ_EN | first clock of a frame | when the frame ends and no other follows |
| EN, ISO of the channel's replica and of the reference | t_s - 15 ns | t_s + 10 ns |
| PHI_SH[k], PHI_REF | t_s - 5 ns | t_s |
| INJ | toggles at t_s - 2.5 ns in every cycle of a frame | |
| JOIN, XFR | t_s + 5 ns | t_s + 85 ns fast, t_s + 325 ns slow |
| POL, CHOP | toggle at t_s + 95 ns fast, t_s + 335 ns slow, POL following the injection | |
| RST | start of the reset cycle | t_s + 100 ns fast, t_s + 340 ns slow, in the warm-up cycle |
| READ | t_s + 135 ns fast, t_s + 615 ns slow, in the warm-up cycle and the last read cycle | one main clock later |
| REF_WIN | t_s - 10 ns | t_s + 5 ns |

X is taken at the falling edge of READ. REF_WIN tells the ADC's central clock generator in which
main clock to emit PHI_REF for the latched channel. While INJ_EN is low the injection driver parks
its output at mid-supply, so the first step of a frame is half a step and the input common mode needs
no settling.

## Ports of `skewdet`

| Port | Direction | Meaning |
|---|---|---|
| INP, INN | in | differential input from the 50 ohm source |
| VINP, VINN | out | AC-coupled input to the four ADC channels |
| VCM_IN | in | input common-mode bias, 0.8 V |
| IREF | in | 10 uA reference current into the bias cell |
| PHI_SH0..PHI_SH3 | in | channel sampling clocks (sampling gates of the replica cells) |
| PHI_REF | in | central reference strobe, one pulse per injection |
| INJ, INJ_EN, EN0..4, ISO0..4, JOIN0..4, XFR0..4, POL, CHOP, RST, FAST | in | sequencer phases (index 4 is the reference cell) |
| OUTP, OUTN | out | integrator output. The figures hold for 100 fF on each output. |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V analog and logic supplies |

## Results

The detector is judged on the schematic with estimated wire loads, except int_caps and the OTA,
which are simulated from their extracted layouts. Both pass DRC and LVS in their own configurations
(`doc/layout.md`); sw_array is not drawn yet. The figures come from a whole `.ci/run` on a clean
clone of commit a1d0987 (HOME empty, shared/ beside it, CI=true, 8 cores; reltol 3e-4, chgtol 1e-15
and KLU, with zero_fast and detect_slow at reltol 1e-3 and disturb at 1e-4; the 2 ps grid over the
judged sampling windows), 2026-12-22. It ended SIGNOFF PASS for int_caps and the OTA (the planted
OTA fault caught by LVS) and SIGNOFF OPEN for skewdet, exit 0, with every spec miss on the pending
list, both gain-spread goals met (0.305 fast, 0.306 slow) and the sequencer fault caught. The run
took 93.2 minutes and 708 CPU-minutes, with up to nine development runs sharing the 8 cores in its
first 35 minutes. Rows marked (dev) are single runs without mismatch outside sign-off on earlier
circuits: the INJ and ff_n40C_1v98 rows are `signoff sim benches/dev/whole.toml BENCH --corner C
--samples 0` on commit 352d110, before the OTA's reset-state change (2026-12-21, and
`whole_tight.toml` at reltol 1e-4), and the reads against skew are runs at tt at reltol 1e-4 named in
`doc/design_review.rst`, on a circuit before that one.

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| detect_fast.gain (mV/ps/cycle) | at least 0.05, within 40% of tt | 0.0940 | 0.0654 | 0.0993 |
| detect_fast.sign_ok | 1 | 1 (+0.754 mV at +2 ps, -0.705 mV at -2 ps) | 1 (+0.279, -0.878 mV) | 1 (+0.591, -0.944 mV) |
| detect_fast.idd_ua | at most 400 at tt | 301 | | |
| detect_fast.sum_cm_drift_mv (plan: 30) | | 21.0 | 27.3 | 21.3 |
| detect_slow.gain (mV/ps/cycle), reltol 1e-3 | at least 0.05, within 40% of tt | 0.0914 | 0.0634 | 0.0968 |
| detect_slow reads at +2 and -2 ps, reltol 1e-3 | | +0.489, -0.313 mV | +0.238, -0.355 mV | +0.635, -0.161 mV |
| detect_slow.idd_ua | at most 130 (stretch) | 120 | | |
| zero_fast.residue_ps without mismatch, reltol 1e-3 (352d110) | | 0.064 | 1.09 | 0.600 |
| zero_fast.residue_ps over ten samples, reltol 1e-3 | at most 0.5 | 1.13 to 27.4 ps | 6.69 to 68.9 ps | 4.82 to 31.2 ps |
| reads against skew, -4 to +4 ps (dev, an earlier circuit) | | single-point gains within 2.1% of a line of 0.0977 mV/ps/cycle, residuals under 0.012 mV | | |
| fast gain with INJ 0.3 ns early, late (dev, reltol 3e-4; tt early at 1e-4) | within 20% | +17.7%, -3.0%; +1.5% at 1e-4 | -6.9%, -3.9% | -10.4%, +2.0% |
| detect_fast at ff_n40C_1v98 (dev, reltol 3e-4) | | gain 0.1088, reads +0.973 and -0.758 mV | | |
| disturb.dv_held_mv over ten samples | at most 0.4 | 0.689 to 0.872 mV; 0.757 (no mismatch, an earlier circuit) | 64.2 to 66.8 mV | 1.16 to 1.26 mV |
| ota_loop.pm_fast_deg / pm_slow_deg, transfer, hold and reset | at least 60 | 69.9 / 68.1 | 69.2 / 69.7 | 67.8 / 66.3 |
| ota_loop.pm_cm_fast_deg / pm_cm_slow_deg | at least 60 | 75.1 / 78.3 | 76.9 / 82.3 | 72.2 / 77.3 |
| ota_loop.dc_gain_fast_db / slow (plan: 80) | | 57.7 / 59.3 | 59.1 / 59.6 | 54.0 / 58.3 |
| int_step.settle_ns | at most 80 | 46.6 | 43.9 | 50.7 |
| startup.settle_us | at most 2 | 0.96 | 1.18 | 0.78 |
| seq_tb.failures / checks | 0 / at least 100 | 0 / 7345 (Icarus, no corner) | | |
| seq_reset.unknown_outputs | 0 | 0 (Icarus, no corner) | | |

The zero_fast figures without mismatch are single runs of `signoff sim signoff/skewdet.toml
zero_fast --corner C --samples 0` on commit 352d110 (2026-12-21), and the disturb figure without
mismatch is the same kind of run of disturb at tt on the circuit before the ramp delay was cut.

The detector reads the right sign at all three corners, with a fast gain of 0.065 to 0.099
mV/ps/cycle and a slow one of 0.063 to 0.097, both 30% under typical at the slow corner, where the
tap's slope at t_s is lowest. The OTA's differential margins are set by the reset state, where the
integrator is a unity-gain buffer (failure note on the phase margin in reset). Under mismatch the
zero-skew reads are still several ps to tens of ps.
Switching the mismatch off block by block showed that it comes from inside the IP but from none of
the OTA, sw_array and inj_net alone, which leaves int_caps, the bias cell and the phase buffers
(`doc/attempts/zero_skew.md`, review row F8). The disturbance of the channels' held samples is over
its limit at every corner.

startup.settle_us covers the bias cell's mirrors, VOCM, the OTA and the integrator. VCM_B, loaded by
the switch array's local references, and the common-mode taps do not settle within 2 us of the
supply ramp.

Outside CI, each block's shortest bench was run at four crossed corners: ss_n40C_1v98, ff_125C_1v62
and the two crossings of passives against transistors, ss_n40C_1v62_rclow and ff_125C_1v98_rchigh.
ota_loop and int_step with both cells drawn were also run at ss_125C_1v62, tt_125C_1v62,
ss_125C_1v98 and ff_n40C_1v98, start-up and the OTA's DC levels at every crossing of supply and
temperature, the injection network's ramp at every crossing, and detect_fast at ff_n40C_1v98
(`doc/attempts/crossings.md`; detect_fast on commit 352d110, before the OTA's reset-state change,
the block benches on the blocks as they are now). Every locked row that these runs judge held in
them. In CI, `signoff/int_caps.toml` also judges the integrator step and start-up at ss_125C_1v62,
tt_125C_1v62 and ss_125C_1v98, where the step settles in 61.6, 58.9 and 57.6 ns against 80 and
start-up takes 1.31, 1.00 and 1.39 us (`signoff run signoff/int_caps.toml`, 2026-12-22, on the
circuit of these results). Every open item is listed with its figures in `signoff/pending`, which CI
prints. How the design got here is in `doc/failures/`, and the review table with its runs is
`doc/design_review.rst`.

| Layout | |
|---|---|
| int_caps, 56.2 x 20.8 um | ![int_caps](doc/img/int_caps.png) |
| OTA, 111.6 x 58.5 um | ![ota](doc/img/ota.png) |

The pictures are made by `make layout-png` (`scripts/layout_png.py` with KLayout).

| Bench | CPU minutes at tt | Run |
|---|---|---|
| detect_fast (reltol 3e-4) | 20.1 | `/usr/bin/time signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0` on a copy of commit 352d110, 2026-12-21, about twelve runs sharing the 8 cores |
| zero_fast, one sample (reltol 1e-3) | 13.2 | as detect_fast above, zero_fast, with the clean-clone CI run sharing the machine |
| zero_fast, one sample, at reltol 3e-4 | 16.9 | `/usr/bin/time signoff sim signoff/skewdet.toml zero_fast --corner tt --samples 0` with the deck at reltol 3e-4, just before the OTA was drawn in, 2026-12-21, 15 to 19 runs sharing the 8 cores |
| detect_slow (reltol 1e-3) | 28.0 | `/usr/bin/time signoff sim signoff/skewdet.toml detect_slow --corner tt --samples 0` on commit c2e21e5, 2026-12-21, sharing the machine with the clean-clone CI run |
| detect_slow at reltol 3e-4 | 39.1 | as zero_fast at reltol 3e-4 above, detect_slow |
| disturb, one sample (reltol 1e-4, steps up to 1 ns) | 6.3 | `/usr/bin/time signoff sim signoff/skewdet.toml disturb --corner tt --samples 0` on a copy with the 1 ns step, 2026-12-21, about ten runs sharing the 8 cores (7.0 with 0.1 ns steps in the same conditions) |
| ota_loop | 1.49 | `/usr/bin/time signoff sim signoff/skewdet.toml ota_loop --corner tt --samples 0` on commit a1d0987, 2026-12-22, OTA and int_caps drawn, beside the clean-clone CI run's eight whole-circuit runs |
| int_step | 1.03 | as ota_loop above, int_step |
| startup | 0.30 | as ota_loop above, startup |
| seq_tb, seq_reset | 0.02 each | `signoff sim signoff/skewdet.toml seq_tb` and `seq_reset`, 2026-12-20 |
| signoff/int_caps.toml, whole (DRC, LVS and extraction of int_caps and the OTA, int_step and startup at six corners) | 5.6 | `/usr/bin/time signoff run signoff/int_caps.toml -j 1` on the circuit of these results, 2026-12-22, nothing else running |
| signoff/ota.toml, whole (DRC, LVS, extraction, ota_loop at three corners, the planted fault) | 10.4 | `/usr/bin/time signoff run signoff/ota.toml -j 1`, as int_caps.toml above |
| whole `.ci/run` | 708 CPU-minutes, 93.2 minutes wall | the clean-clone run of a1d0987 described under Results, 8 cores, with up to nine development runs sharing the machine in its first 35 minutes |
| whole `.ci/run` of the circuit before the OTA's reset-state change | 803 CPU-minutes, 131 minutes wall | the clean-clone run of 352d110, 8 cores, with up to twelve development runs sharing the machine |
| whole `.ci/run` of the previous circuit | 749 CPU-minutes, 105.5 minutes wall | the clean-clone run of c2e21e5, 8 cores, with a sw_array layout run on two cores for its first 35 minutes and one detect_slow run for its last 25 |
| whole `.ci/run` before the changes of the failure note on the CI time at landing | 1024 CPU-minutes, 135.9 minutes wall | the clean-clone run of 58457a3, 8 cores, nothing else running |

The solver's steps are set by truncation error in the 0.6 ns after each channel clock edge (about
110 time points a 5 ns slot), and of the 605 MOSFETs the IP has 456 (124 of them in its 26 kit
phase buffers) and the bench 149. No single part of the bench or the co-simulation dominates
(`doc/attempts/ci_time.md`). CI ran past its 120 minutes at 1024 CPU-minutes, so the grid now covers
only the judged cycles, disturb steps up to 1 ns between edges, and zero_fast and detect_slow run at
reltol 1e-3, which leaves their gains within 1% but moves a zero_fast residue under mismatch by up
to about a quarter (failure note on the CI time at landing). A residue near its limit must be
confirmed at reltol 1e-4. The whole CI stays several times over 200 CPU-minutes (pending row
ci-time).

## Tools

The project needs the tools of the `chip` machine: xschem, ngspice 45 with XSPICE and the Icarus
co-simulation library, Icarus Verilog, Magic for the layouts (Netgen and KLayout run inside `signoff`), the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and
scipy, and `signoff`, the sign-off command installed on the machine. `signoff run` runs every bench
at the typical, slow and fast corners and with fixed-seed mismatch where a row asks for it, and
holds each figure to the locked limits in `signoff/skewdet.limits.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means everything that failed is on the
pending list.

## Use

On a fresh machine, from the repository root:

```
make sim      # netlists the cells, builds the sequencer and runs detect_fast at typical
make test     # the project's own tests
```

`make sim BENCH=ota_loop CORNER=ff_125C_1v98` runs another bench at another corner, and
`make signoff` runs the whole sign-off, which CI runs through `.ci/run`.

| Bench | Figures |
|---|---|
| `benches/detect_fast.sp` | gain, sign_ok, idd_ua, residue_tone_ps, the tap offsets, slopes and drift, the summing-node drift (whole circuit, fast, +2 and -2 ps with a 21.875 MHz tone) |
| `benches/detect_slow.sp` | the same figures, slow, +2 and -2 ps |
| `benches/zero_fast.sp` | residue_ps (whole circuit, fast, 0 and +2 ps with the tone in one transient, 10 mismatch samples) |
| `benches/disturb.sp` | dv_held_mv (a channel's held samples, running detector against a stopped one) |
| `benches/ota_loop.sp` | phase margins of the differential and common-mode loops, both speeds, in the transfer, the hold and the reset, both chop states |
| `benches/int_step.sp` | settle_ns, 0.1% settling of an integrator step, fast |
| `benches/startup.sp` | settle_us of the bias cell, VOCM, the OTA and the integrator after a supply ramp |
| `scripts/seq_sim.py tb`, `reset` | the sequencer's self-checking bench and reset test in Icarus |
| `signoff/int_caps.toml` | int_caps and the OTA as drawn: DRC, LVS, and int_step and startup on their extracted netlists at the locked corners and at ss_125C_1v62, tt_125C_1v62 and ss_125C_1v98 |
| `signoff/ota.toml` | the OTA as drawn: DRC, LVS, and ota_loop on its extracted netlist |

`scripts/read_figures.py` turns the whole-circuit waveforms into gain, sign, residue and the tap
figures, and prints the tap levels and the summing-node common mode at every t_s; its tests are in
`tests/`. The schematics in `cells/` are the sources, edited in xschem; `sw_array` places five
copies of `cells/sw_cell.sch`. The whole-circuit benches start the switch array's floating plates at
VCM_B (`benches/common/initial.spice`), since the operating point leaves them near 0 V and the first
track would otherwise pull the taps down for the rest of the run. The decks in `benches/dev/` are
development runs behind the review table, run with `signoff sim benches/dev/review.toml BENCH
--corner tt --samples 0` (and `top.toml`, `tight.toml`, `inj.toml`, `int_dev.toml`, `cpu.toml` for
the blocks, `crossings.toml` for the crossed corners, `crossings_drawn.toml` for them with int_caps
and the OTA drawn, and `whole.toml` and `whole_tight.toml` for the whole detector at crossed corners
and with INJ moved); they are not part of sign-off.
