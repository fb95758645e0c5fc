# Layout

Each drawn block is built from source by a short Magic Tcl script in `layout/`, with the kit's own
PCells for every device and hand-drawn wires. `make layout` writes `build/layout/BLOCK.gds`, and
`signoff/BLOCK.toml` checks it (DRC in KLayout and Magic, LVS in Netgen) and simulates one row of
the specification on the extracted netlist.

## int_caps

`layout/int_caps.tcl` draws the block as one row of devices between two wiring channels, with the
two feedback caps above. Every transistor is a single-finger PCell with its diffusion bottom on the
same line. Sources and drains rise on metal1 into the upper channel and gates drop into the lower
one, where each net is one horizontal metal2 track. Each stub lands on its track through a via1, so
the wiring is a set of vertical stubs and straight tracks that can be read off the script.

From left to right the row holds the control part and then the switch core:

- the seven PMOS of the inverters and phase drivers in one n-well with its own tap, then their seven
  NMOS after a substrate tap;
- seven metal3 jumpers that carry CHOPI, POLI, PP, PPB, PC, PCB and RSTB from the drivers' outputs
  in the upper channel to the gate tracks in the lower channel;
- the P half of the core (MCO1, MCO4, MR1, MD1, MCI1, MCI3, MS1, MS4), a substrate tap on the axis,
  and the N half in mirror order (MS3, MS2, MCI4, MCI2, MD2, MR2, MCO3, MCO2), closed by a tap.

The core is mirrored about the axis with P and N swapped, so every switch has a twin on the same
gate phase at the same distance from the axis (MS1 and MS2 on PP, MCI3 and MCI4 on PC, MCO1 and
MCO2 on PCB, and so on). Their charge injection therefore reaches SUM_P and SUM_N through the same
geometry. SUM_P and SUM_N share one track, split at the axis, and so do OUTP and OUTN. The nets that
both halves use (REP and REF, AIP and AIN, AOP and AON) run on adjacent tracks and swap tracks over
the axis tap, so a stub on the N side lands on the same track as its P-side twin and has the same
length. In each swap the lower net steps up on metal3 and the upper one steps down and crosses it on
metal4, and there the wiring of the two halves is not mirrored.

Cf_P and Cf_N are two equal MIM PCells (3.73 x 3.73 um) above the core, Cf_N a mirror image of
Cf_P, 7.2 um apart centre to centre. Each top plate (SUM) drops through a via stack placed 1.25 um
clear of the bottom plate, and each bottom plate (OUT) drops on metal3 to its track, both at
mirrored positions. No dummy caps are drawn, because the pair is mirrored and each sees the other
on its inner side and open space on its outer side.

VCM_B and VOCM are ports of the schematic that nothing in the block uses. They are labelled on
their own metal2 pads below the lower channel.

| Item | Value |
|---|---|
| Size | 56.2 x 20.8 um |
| Area (signoff figure) | 1170.3 um² |
| Devices | 30 MOSFETs, 2 MIM caps, one layout device for each schematic device |
| Wiring capacitance (Magic, "c") | 134.3 fF |

The summing nodes match closely in the extracted wiring: 13.04 fF in all on SUM_P against 13.03 fF
on SUM_N. SUM_P's coupling to any net differs from SUM_N's coupling to the mirror net by at most
0.016 fF (1.621 fF from SUM_P to REP against 1.635 fF from SUM_N to REF, for example), and the
couplings to the gate phases PC, PCB, PP and PPB are 26 to 30 aF on either side, within 4 aF of
each other. The gate tracks run on past the N half to the far tap so that both halves lie over the
same tracks, and what is left of the difference comes from the control part on the P side. The
track swaps load the nets that cross on metal4 a little more, so AIN has 6.10 fF against 5.75 fF
on AIP, REF 5.43 fF against 5.09 fF on REP and AON 8.19 fF against 8.04 fF on AOP. OUTP and OUTN
have 9.52 and 9.46 fF.

Magic also extracts 2.85 fF between the plates of each Cf beside the MIM device itself, from its
metal4-over-metal3 overlap and fringe rules. We have not checked how much of it the MIM model
already holds. It adds about 9% to the feedback capacitance, and the extracted integrator's step
is 90.4 mV at tt against 98.7 mV on the schematic in the same bench (Results below). The detection
gain drops by about as much with int_caps drawn (pending row int_caps-cf-fringe).

### Results

In the clean-clone CI run of commit a1d0987 (2026-12-22, named in the README) `signoff/int_caps.toml`
ended SIGNOFF PASS, with no DRC violation in KLayout or Magic, an LVS match of 32 devices and 17
ports, and the figures below. The bench is `benches/int_step.sp`, whose OTA and bias cell come from
their schematics through `[spice] include`. The schematic rows are `signoff sim
benches/dev/int_dev.toml int_step --corner C --samples 0` on the same commit (2026-12-22, reltol
1e-4, every cell from its schematic).

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| int_step.settle_ns, extracted int_caps (ns) | at most 80 | 43.2 | 41.1 | 46.2 |
| int_step.step_mv, extracted (mV) | | -90.4 | -90.7 | -89.5 |
| int_step.step_mv, schematic (mV) | | -98.7 | | -99.3 |
| int_step.x_reset_mv, extracted (mV) | | -2.60 | -2.47 | -2.75 |
| int_step.reset_settle_ns, extracted (ns) | | 11.2 | 9.2 | 13.6 |

With int_caps drawn, X settles after the release at -2.47 to -2.75 mV, beyond the bench's 2 mV
offset, and comes within 0.1 mV of that level in 9 to 14 ns; on the schematic, at tt and
ff_125C_1v98, it settles at -2.06 mV and never leaves that band (reset_settle_ns 0). The read takes
both its ends after the release.

## OTA

The OTA (`layout/ota.tcl`, built by `make layout` into `build/layout/ota.gds`) is drawn from the kit's Magic PCells in two rows around one routing channel. The PMOS sit in a row above the channel and the NMOS hang below it, each device in its own guard ring. Every diffusion strip, gate and guard ring drops straight into the channel in metal1 and lands with a via on its net's metal2 track, so the fingers of one device are joined on their track. The Miller caps and nulling resistors form a third row under the NMOS and reach the channel in metal3; the 7 um resistors start level with the caps' top edge and reach below them, with FP and FN on their upper heads, whose risers are the shorter. VDDA runs along the top and VSSA along the bottom, both in metal3, and each is strapped to its channel track at both ends. The block is 111.6 by 58.5 um (6529 um²).

Both rows are built outwards from one vertical axis. In the PMOS row the input pair MIP and MIN sit on either side of the axis, MIN drawn flipped so that the pair is a mirror image and both gates leave toward the axis. They are followed outwards by the clamps, the tails (MT1 on the left, MT2 on the right) and the output loads. The speed-select devices are at the left end of both rows and the CMFB sense pairs and their tails at the right end, with each sense pair in its own well on CS1 or CS2. In the NMOS row the first-stage loads sit on the axis (MLP3, MLP1, MLP2 to the left, their MLN copies to the right) with the drivers outside them and the CMFB diodes at the right end. The two caps and the two resistors are mirror images about the axis, and every track runs in the channel, so the two halves see the same wiring.

The channel holds 25 metal2 tracks at a 0.6 um pitch. From the PMOS side down they are:

| Track | Nets |
|---|---|
| 1 to 3 | VDDA, FAST, FASTB |
| 4 | VDDA shield |
| 5 | TAIL |
| 6 | VDDA shield |
| 7, 8 | INP, INN, only between the two gate drops of the pair |
| 9 | VDDA shield |
| 10 to 14 | VOCM, CS1, CS2, PBF, PB |
| 15 | VSSA shield |
| 16, 17 | OUTP, OUTN |
| 18 | VSSA shield |
| 19, 20 | FP and FN, ZP and ZN, each pair on one track split at the axis |
| 21 to 25 | NB, NBF, CMC, CY, VSSA |

The input tracks are 1.7 um long. They run only between the gate drops of MIP and MIN at the axis, where the INP and INN ports are labelled, and the neighbours above and below are VDDA shields, so the two inputs see the same wiring. INP has 4.65 fF and INN 4.71 fF of extracted capacitance, most of it inside the pair's own PCells, and the two differ by no more than 0.04 fF towards corresponding nets (each towards its own drain, the tail, VDDA and VSSA). The other ports are labelled at the left end of their tracks.

FAST is the one net that a testbench with several OTA copies shares, so it runs at the top between VDDA and FASTB, well away from every differential net. Its gates at the left end reach it through metal1 drops that cross the P and N tracks alike, and it couples 161.2 aF to OUTP and 161.3 aF to OUTN. The outputs lie between two VSSA shields, so they have the same neighbours and stay off PB and PBF. FP and FN, and ZP and ZN, never cross the axis, so each pair shares one track and the two halves see the same neighbours. The shields are strapped to their rails at both ends of the channel. CMC runs between NBF and CY, and still crosses the block from MLP3 and MLN3 on the axis to the sense pairs at the right end (18.1 fF, 8.5 fF of it to VSSA).

| Device | Drawn as |
|---|---|
| MIP, MIN (18/0.6) | 2 fingers of 9 um each, one PCell a device, side by side about the axis, so each drain reaches FP or FN in one drop |
| MOP2, MON2 (22.5/0.5) | 6 fingers of 3.75 um |
| MDP, MDN (15/0.5) | 4 fingers of 3.75 um |
| MOP1, MON1 (7.5/0.5) | 2 fingers of 3.75 um |
| MT2 (15/1) | one 15 um finger, as in the schematic |
| all others | one finger, as in the schematic |
| CCP, CCN | one 7 by 7 um MIM each, bottom plate on the output |
| RZP, RZN | res_high_po, 0.35 by 7 um, beside the cap |

The input pair is not in common centroid. A kit PCell holds one device, so the fingers of MIP and MIN cannot be interleaved without splitting each into separate devices, which the schematic would have to show. The pair is matched by mirror symmetry about the axis only, and a gradient across the pair appears as offset. The NMOS mirrors and loads are placed the same way. Each device of the pair has an even number of fingers with TAIL on the outer strips, so the flipped MIN has the same strip order as MIP and only its gate and ring contacts change sides.

MT2 keeps its single 15 um finger because three 5 um fingers made the fast first stage lose its output common mode at ff_125C_1v98 (failure note on the fingered tail).

### Results

In the clean-clone CI run of commit a1d0987 (2026-12-22, named in the README) `signoff/ota.toml`
ended SIGNOFF PASS, with the planted Miller-cap fault caught by LVS.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 40 devices and 10 ports match |
| Wiring capacitance | 387.6 fF |

The signoff row is pm_fast_deg. The same runs print every loop figure of `benches/ota_loop.sp` on
the extracted OTA, with int_caps from its schematic. Each margin is the least over the transfer, the
hold and the reset and over both CHOP states.

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| pm_fast_deg (deg), signoff row | at least 60 | 72.6 | 71.8 | 70.5 |
| pm_slow_deg (deg) | at least 60 | 70.4 | 71.9 | 68.6 |
| pm_cm_fast_deg (deg) | at least 60 | 75.2 | 77.0 | 72.3 |
| pm_cm_slow_deg (deg) | at least 60 | 78.5 | 82.5 | 77.5 |
| dc_gain_fast_db / dc_gain_slow_db (dB) | | 57.7 / 59.3 | 59.1 / 59.6 | 54.2 / 58.3 |
| gbw_fast_mhz / gbw_slow_mhz (MHz) | | 278 / 53 | 399 / 56 | 200 / 53 |
| xover_reset_fast_mhz (MHz) | | 201 | 237 | 169 |

The reset state sets the differential margins. Extraction costs it more than the others, mostly
through the wiring on FP and FN, which adds to the drivers' gate capacitance and lowers the second
pole: on the extracted OTA at tt, removing the wiring caps on FP and FN alone raised the reset
margin by 7 deg and those on OUTP and OUTN by 2 deg (development runs on the layout before the
input pair was drawn in two fingers, failure note on the phase margin in reset). That is why the
pair's drains reach FP and FN in one drop each and FP and FN take the resistors' upper heads.

### Settling in the detector

The drawn OTA replaces the schematic in the detector's benches through a `[[cell]]` table for "ota"
in `signoff/skewdet.toml` with `layout = "build/layout/{cell}.gds"` and `parasitics = "c"`, beside
the one for int_caps. The figures below are from the clean-clone CI run of commit a1d0987
(2026-12-22): int_step and ota_loop in `signoff/skewdet.toml`, with both cells drawn, and int_step in
`signoff/int_caps.toml`, with the OTA from its schematic.

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| int_step.settle_ns, OTA and int_caps drawn (ns) | at most 80 | 46.6 | 43.9 | 50.7 |
| int_step.settle_ns, OTA schematic, int_caps drawn (ns) | at most 80 | 43.2 | 41.1 | 46.2 |
| ota_loop, least of the four margins, both drawn (deg) | at least 60 | 68.1 | 69.2 | 66.3 |

The drawn OTA settles 2.8 to 4.5 ns later than its schematic. We have not split this difference on
the present layout. On the layout before, about half of it was the fringe that Magic extracts
between the plates of each Miller cap beside the MIM device, which the kit's MIM model, with only an
area term, may already hold in part; that is not checked. How the wiring on the OTA's inputs once
slowed the step is in the failure note on the input wiring.
