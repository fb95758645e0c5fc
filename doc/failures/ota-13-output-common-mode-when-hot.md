# OTA output common mode when hot

The start-up bench, run at the crossings of supply and temperature with int_caps and the OTA drawn
(`signoff sim benches/dev/crossings_drawn.toml startup --corner C --samples 0`, 2026-12-22, on
commit 71fbd25), stopped at ss_125C_1v62 and at ss_125C_1v98 with "f copy settled at a wrong
operating point": in reset the fast OTA's outputs sat at 0.270 V against VOCM at 0.405 V at
ss_125C_1v62, 135 mV low, beyond the bench's 100 mV. At tt_125C_1v62 they sat 89 mV low and the
run passed. The commit before the OTA's reset-state change (e3bab5d) failed the same way at
ss_125C_1v62 (0.252 V). No bench had run there.

Cause. The CMFB sets the output common mode only through the current it steers into the
first-stage loads MLP3 and MLN3, so the output sits wherever the CMFB pair's input difference gives
the current that the first stage lacks: half the tail (pair and clamp) less the fixed loads MLP1,
MLP2. At the schematic's DC operating point in reset (`signoff sim benches/dev/crossings.toml
int_margins --corner C --schematic --samples 0`, 2026-12-22, cmfb_steer_f), that need was 2.95 uA
at tt, 60% of the CMFB's tail, and rose to 71% at ss_125C_1v62 and 76% at ss_125C_1v98, where the
CMFB's narrow tail devices give least (2.16 and 2.21 uA a side against 2.45 at tt). The fixed loads
were sized a little small, so even at tt the CMFB sat above mid-range (output 39 mV low), and at
125 C with slow transistors the CMFB pair's sense devices ran out of drain-source voltage (90 mV at
ss_125C_1v62, their drains on the 0.66 V CMC diode) and could steer no more.

Fix. The fast fixed loads MLP2 and MLN2 go from 4.1 to 4.4 um (L = 2 um), so the CMFB sits at 50%
of its range at tt. In the same runs the fast output then sits between 66 mV below and 61 mV above
VOCM over the three locked corners and the twelve crossings (out_cm_f_mv; the slow one, unchanged,
between 51 mV below and 48 mV above). On a copy of the schematic netlist, widths of 4.3 and 4.5 um
gave -85 to +36 and -48 to +84 mV. The start-up runs with the drawn OTA are in doc/attempts/crossings.md.
signoff/int_caps.toml now runs the start-up bench as well, at ss_125C_1v62, tt_125C_1v62 and
ss_125C_1v98 besides the locked corners, so the case stays judged in CI.
