# pearl-skew

pearl-skew is the background timing-skew detector of a 4-channel time-interleaved SAR ADC on
SKY130 (sky130A, 1.8 V devices), with each channel at 50 MS/s from a 200 MHz main clock. It
measures how far one channel's sampling edge sits from a central reference edge while the ADC
converts, and delivers the result as an analog integrator output.

## How it works

A reference clock is injected into the common mode of the AC-coupled input. A current-starved
driver, delayed by an RC so that its ramp is centred on the sampling instant, drives node X between
the two common-mode resistors, so the taps ramp by about 130 mV at about 30 mV/ns, starting
about 1.4 ns before t_s. The cells never see the differential input. They track two common-mode taps, each the
midpoint of a pair of 2 pF MIM caps from VINP and VINN: CMT_R for the four replica cells and CMT_F
for the reference cell. Each tap is held at VCM_B through 2 MOhm, and the two are tied by a 5 kOhm
link so that their levels stay together.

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
| `ota` | `cells/ota.sch` | two-stage Miller OTA with a cascoded input pair and common-mode feedback, two speeds |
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
| OUTP, OUTN | out | integrator output |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V analog and logic supplies |

## Results

The second revision is judged on the schematic with estimated wire loads; nothing is drawn yet. The
table gives the figures of the whole `signoff run` that `.ci/run` made on a clean clone on 2026-12-20
(reltol 1e-4, chgtol 1e-15, KLU, with the 2 ps sampling-window grid), with ten fixed-seed mismatch
samples where a row asks for them. Rows marked (dev) come from single runs at tt without mismatch
(`signoff sim CONFIG BENCH --corner tt --samples 0`, 2026-12-20, CONFIG named in
`doc/design_review.rst`).

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| detect_fast.gain (mV/ps/cycle) | at least 0.05, within 40% of tt | 0.0959 | 0.0108 | 0.0987 |
| detect_fast.sign_ok | 1 | 1 (+0.758 mV at +2 ps, -0.769 mV at -2 ps) | 0 (-0.058, -0.229 mV) | 1 (+0.844, -0.726 mV) |
| detect_fast.idd_ua | at most 400 at tt | 183 | | |
| detect_slow.gain (mV/ps/cycle) | at least 0.05, within 40% of tt | 0.0906 | 0.0209 | 0.0953 |
| detect_slow.idd_ua | at most 130 (stretch) | 90.7 | | |
| zero_fast.residue_ps, worst of ten samples | at most 0.5 | 16 ps (10 samples, best 0.77) | 44 ps (10 samples, best 2.1) | 23 ps (10 samples, best 0.53) |
| zero-skew read without mismatch, with and without the tone (dev) | | 0.007 and 0.008 ps (0.028 ps at reltol 1e-5) | | |
| disturb.dv_held_mv, worst of ten samples | at most 0.4 | 0.607 mV (10 samples) | 50.5 mV (10 samples) | 0.948 mV (10 samples) |
| ota_loop.pm_fast_deg / pm_slow_deg | at least 60 | 73.7 / 73.7 | 75.2 / 74.1 | 72.8 / 72.6 |
| ota_loop.pm_cm_fast_deg / pm_cm_slow_deg | at least 60 | 77.6 / 76.5 | -41.2 / 70.1 | 78.9 / 77.0 |
| int_step.settle_ns | at most 80 | 45.7 | 290.2 | 49.4 |
| startup.settle_us | at most 2 | 0.96 | no figure (the fast copy settles in its starved state) | 0.78 |
| seq_tb.failures / checks | 0 / at least 100 | 0 / 7345 (Icarus, no corner) | | |
| seq_reset.unknown_outputs | 0 | 0 (Icarus, no corner) | | |

At tt the detector reads the right sign with a gain near the 0.1 mV/ps/cycle that the slope and the
cap ratio predict, the gains at ff_125C_1v98 are within 6% of it, and the zero-skew read without
mismatch is a few hundredths of a ps. The slow corner does not work yet, because the fast OTA has no
input headroom there, and the mismatch samples read several ps at zero skew, about what the review
of the changes (rows C2 to C5) estimated for the per-cell references, the summing-node drift and the
floating J bus. The fast bench also prints the tap figures: the taps sit +22.7 mV (rising) and
+13.2 mV (falling) from their mean at t_s against 2.5 mV, with slopes of +32.6 and -29.0 mV/ns that
agree between the two taps within 0.2%; their levels still move by up to 50 uV a cycle, and the
summing-node common mode moves by 31 mV over a read (dev). Every open item is listed with its figures in
`signoff/pending`, which CI prints. How the design got here is in `doc/failures/`, and the review
table with its runs is `doc/design_review.rst`.

| Bench | CPU minutes at tt | Run |
|---|---|---|
| detect_fast | 10.7 | `signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0` with the grid, 2026-12-20, four runs sharing the 8 cores |
| detect_fast without the grid | 5.6 | as above before the grid, eight runs sharing the 8 cores |
| zero_fast (one sample), without the grid | 5.6 | as above, zero_fast |
| detect_slow, without the grid | 14.0 | as above, detect_slow |
| disturb (one sample) | 1.8 | as above, disturb (no grid in this bench) |
| ota_loop | 0.31 | `signoff sim signoff/skewdet.toml ota_loop --corner tt`, 2026-12-20 |
| int_step | 0.25 | as above, int_step |
| startup | 0.08 | as above, startup |
| seq_tb, seq_reset | 0.02 each | as above |

The CPU minutes are user plus system time from `/usr/bin/time`. The grid doubled detect_fast, and it
should double zero_fast and detect_slow alike; those two were not timed again with it. The whole .ci/run on a clean clone of commit f166e2c (HOME empty, shared/ beside it, 8 cores) ended SIGNOFF OPEN after 106 minutes and 740 CPU-minutes on 2026-12-20, with five development runs sharing the machine for its first half hour; the commits after it change only documents and pending reasons.

## Tools

The project needs the tools of the `chip` machine: xschem, ngspice 45 with XSPICE and the Icarus
co-simulation library, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and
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
| `benches/ota_loop.sp` | phase margins of the differential and common-mode loops, both speeds, both feedback factors and chop states |
| `benches/int_step.sp` | settle_ns, 0.1% settling of an integrator step, fast |
| `benches/startup.sp` | settle_us after a supply ramp |
| `scripts/seq_sim.py tb`, `reset` | the sequencer's self-checking bench and reset test in Icarus |

`scripts/read_figures.py` turns the whole-circuit waveforms into gain, sign, residue and the tap
figures, and prints the tap levels and the summing-node common mode at every t_s; its tests are in
`tests/`. The schematics in `cells/` are the sources, edited in xschem; `sw_array` places five
copies of `cells/sw_cell.sch`. The whole-circuit benches start the switch array's floating plates at
VCM_B (`benches/common/initial.spice`), since the operating point leaves them near 0 V and the first
track would otherwise pull the taps down for the rest of the run. The decks in `benches/dev/` are
development runs behind the review table, run with `signoff sim benches/dev/review.toml BENCH
--corner tt --samples 0` (and `top.toml`, `tight.toml`, `inj.toml`, `int_dev.toml`, `cpu.toml` for
the blocks); they are not part of sign-off.
