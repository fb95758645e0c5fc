# The floating J bus and the per-cell references carried the last cycle into the sample

With every cell on its own reference (2 pF of MIM behind 1 kOhm) and the J bus left floating while
the cells tracked, three terms remained that the zero-skew budget had not counted. The J bus held
the joined tops' level of the previous cycle, so JOIN put about 90 to 180 aC onto the tops, which cap
mismatch turns into 0.1 to 0.2 ps a cycle. Each local reference took its own cell's tracking charge
and the sampling switch's turn-on charge, and the switch array bench (`signoff sim
benches/dev/top.toml sw_timing --corner tt --samples 0`, 2026-12-20) put it 8.8 mV below VCM_B at
t_s, so whatever differs between the two cells' references reads as skew. The same bench showed that
a channel's clock fell 9.1 ps earlier while its replica was idle than while it was enabled, because
the track gates hung on it only through the EN gate.

We gave every cell a small J-bus pair (1 um on CKD, half-size dummies on CKDB), so the J bus tracks
CMT_F through the reference's pair and is released with the reference's track switches. The four
replicas' pairs hold a dummy bus on CMT_R, which carries copies of the J bus's drains, so both taps
carry the same load and PHI_REF and PHI_SH[k] the same gates. Each local reference is now 20 pF of
nfet gate held in inversion from VDDA, behind 1 kOhm of res_high_po at 100 um2. While EN is low a
second transmission gate passes the clock onto a copy of the track gates.

The first version of this fix read +0.470 mV at +2 ps and -1.084 mV at -2 ps
(`signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0`, 2026-12-20), an offset of
0.78 ps against about 0.01 ps before. At the clock's rising edge the J bus was pulled from the joined
tops' level, about 80 to 110 mV below the tap because the bottom plates had moved to the summing
nodes, while the dummy bus was pulled only from its own last release. CMT_F gave up about 0.6 fC more
per side, which left the taps 0.22 to 0.36 mV apart at t_s, and the step followed the summing-node
drift over the read, so POL did not cancel it. A second JOIN pair in every cell now joins the bus
copy to the tops as well, so the J bus and the dummy bus share one node during the transfer and
leave it at one level.

With both JOIN pairs the whole detector at tt read +0.768 mV at +1.987 ps and -0.782 mV at -1.993 ps,
a gain of 0.0974 mV/ps/cycle and an offset of 0.014 ps, with 183 uA and a summing-node drift of
23.7 mV over the read (same command, 2026-12-20, 25 CPU-minutes on a loaded machine). The switch
array bench now gives the track switches opening 27.7 ps after the sampling switch, a tracking time
constant of 17.6 ps, the J bus lagging CMT_F by 0.58 mV where the tops lag by 0.48 mV, the local
references 0.77 mV above VCM_B at t_s and the idle clock edge 0.71 ps early.

The taps still part at the clock's rising edge. CMT_F falls about 0.55 mV below CMT_R there and is
still 0.47 mV below at t_s, the same in every cycle, so POL cancels it without mismatch. We read it
as the JOIN switches' opening charge: three switch halves (the active replica's MJ, the reference's
MJ and MJ2) land on the J bus and one (the replica's MJ2) on the dummy bus, so the J bus starts each
track lower. A JOIN-gated dummy on the dummy bus should balance it; it has not been tried.

Under mismatch, the first tt sample of `signoff sim signoff/skewdet.toml zero_fast --corner tt
--samples 2` (2026-12-20, the run stopped after that sample) gave a residue of 1.91 ps, against 5.22
ps for the first sample of the same command on the design before these changes; the second sample
before them gave 8.85 ps. The new devices may change the draw, so the two first samples need not be
the same die.
