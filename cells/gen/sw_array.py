import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem_writer import Sheet  # noqa: E402

P = dict(w_samp=40, w_iso=10, w_trk_n=30, w_trk_p=10, w_join_n=1, w_join_p=2, w_xfr=2)
s = Sheet("cells/gen/sw_array.py")
names = ["VINP", "VINN", "PHI_SH0", "PHI_SH1", "PHI_SH2", "PHI_SH3", "PHI_REF", "VCM_B"]
names += [f"{group}{i}" for group in ("EN", "ISO", "JOIN", "XFR") for i in range(5)]
names += ["REP", "REF", "VDDA", "VSSA", "VDDD"]
for i, name in enumerate(names):
    kind = "iopin" if name in ("VINP", "VINN", "REP", "REF", "VDDA", "VSSA", "VDDD", "VCM_B") else "ipin"
    s.port(kind, name, -400, 40 * i)

s.text(0, -200, "Five identical cells. VINP, VINN and VCM_B must reach them as a matched star (within 0.5 ohm), "
       "and each cell is drawn as an exact copy of the others.", 0.4)

for i in range(5):
    x = 1200 * i
    clock = f"PHI_SH{i}" if i < 4 else "PHI_REF"
    bus = "REP" if i < 4 else "REF"
    tp, tn, b, w = f"TP{i}", f"TN{i}", f"B{i}", f"W{i}"
    trk, trkb, joinb = f"TRK{i}", f"TRK_B{i}", f"JOIN_B{i}"
    first = i == 0
    s.text(x, -80, f"cell {i} ({'reference' if i == 4 else 'replica'}) on {clock}", 0.4)

    # sampling capacitors
    s.mim(f"CP{i}", x, 0, 4.85, 4.85, tp, b, "50 fF" if first else None)
    s.mim(f"CN{i}", x + 200, 0, 4.85, 4.85, tn, b)

    # bottom-plate sampling
    s.nfet(f"MS{i}", x, 200, P["w_samp"], 0.15, 8, w, clock, "VCM_B", "VSSA",
           "W L = 6 um2 for threshold matching, 14 ohm" if first else None)
    s.nfet(f"MSD{i}", x + 300, 200, P["w_samp"] / 2, 0.15, 4, w, f"PHI_B{i}", w, "VSSA",
           "half-size dummy: B comes back to VCM_B after the sample, so the transfer carries no common mode"
           if first else None)
    s.pfet(f"MSP{i}", x + 600, 200, 1, 0.15, 1, f"PHI_B{i}", clock, "VDDD", "VDDD")
    s.nfet(f"MSN{i}", x + 900, 200, 0.5, 0.15, 1, f"PHI_B{i}", clock, "VSSA", "VSSA")
    s.nfet(f"MI{i}", x, 400, P["w_iso"], 0.15, 2, b, f"ISO{i}", w, "VSSA",
           "a quarter of the sampling switch: its turn-off charge lands on the summing nodes, 55 ohm"
           if first else None)
    s.nfet(f"MID{i}", x + 300, 400, P["w_iso"] / 2, 0.15, 1, b, f"ISO_B{i}", b, "VSSA",
           "half-size dummy takes back the B half of ISO's charge" if first else None)
    s.pfet(f"MIP{i}", x + 600, 400, 1, 0.15, 1, f"ISO_B{i}", f"ISO{i}", "VDDD", "VDDD")
    s.nfet(f"MIN{i}", x + 900, 400, 0.5, 0.15, 1, f"ISO_B{i}", f"ISO{i}", "VSSA", "VSSA")

    # track gates
    s.nfet(f"MTN_P{i}", x, 600, P["w_trk_n"], 0.15, 6, "VINP", trk, tp, "VSSA",
           "carries the track path near 0.8 V" if first else None)
    s.pfet(f"MTP_P{i}", x + 300, 600, P["w_trk_p"], 0.15, 2, tp, trkb, "VINP", "VDDA",
           "helps only above 1 V" if first else None)
    s.nfet(f"MTN_N{i}", x, 800, P["w_trk_n"], 0.15, 6, "VINN", trk, tn, "VSSA")
    s.pfet(f"MTP_N{i}", x + 300, 800, P["w_trk_p"], 0.15, 2, tn, trkb, "VINN", "VDDA")

    # local track gate: EN and the cell's own clock
    s.pfet(f"MGP_E{i}", x, 1000, 2, 0.15, 1, trkb, f"EN{i}", "VDDD", "VDDD")
    s.pfet(f"MGP_C{i}", x + 300, 1000, 2, 0.15, 1, trkb, clock, "VDDD", "VDDD",
           "pulls TRK_B up on the clock's fall" if first else None)
    s.nfet(f"MGN_C{i}", x, 1200, 2, 0.15, 1, trkb, clock, f"NAND{i}", "VSSA")
    s.nfet(f"MGN_E{i}", x + 300, 1200, 2, 0.15, 1, f"NAND{i}", f"EN{i}", "VSSA", "VSSA")
    s.pfet(f"MGP_I{i}", x, 1400, 6, 0.15, 2, trk, trkb, "VDDD", "VDDD")
    s.nfet(f"MGN_I{i}", x + 300, 1400, 3, 0.15, 1, trk, trkb, "VSSA", "VSSA",
           "drives 100 fF of track gates down in 0.1 ns" if first else None)

    # join gates to the buses
    s.nfet(f"MJN_P{i}", x, 1600, P["w_join_n"], 0.15, 1, tp, f"JOIN{i}", "JP", "VSSA")
    s.pfet(f"MJP_P{i}", x + 300, 1600, P["w_join_p"], 0.15, 1, "JP", joinb, tp, "VDDA",
           "small: the joined tops move only by the skew signal" if first else None)
    s.nfet(f"MJN_N{i}", x, 1800, P["w_join_n"], 0.15, 1, tn, f"JOIN{i}", "JN", "VSSA")
    s.pfet(f"MJP_N{i}", x + 300, 1800, P["w_join_p"], 0.15, 1, "JN", joinb, tn, "VDDA")
    s.pfet(f"MJP_I{i}", x, 2000, 1, 0.15, 1, joinb, f"JOIN{i}", "VDDD", "VDDD")
    s.nfet(f"MJN_I{i}", x + 300, 2000, 0.5, 0.15, 1, joinb, f"JOIN{i}", "VSSA", "VSSA")

    # transfer to the integrator bus
    s.nfet(f"MX{i}", x, 2200, P["w_xfr"], 0.15, 1, bus, f"XFR{i}", b, "VSSA",
           "B sits near VCM_B, 0.6 k is plenty for 80 ns" if first else None)
    s.nfet(f"MXH{i}", x + 300, 2200, P["w_xfr"] / 2, 0.15, 1, bus, f"XFR_B{i}", bus, "VSSA",
           "half-size dummy on the bus side" if first else None)
    s.pfet(f"MXP{i}", x + 600, 2200, 1, 0.15, 1, f"XFR_B{i}", f"XFR{i}", "VDDD", "VDDD")
    s.nfet(f"MXN{i}", x + 900, 2200, 0.5, 0.15, 1, f"XFR_B{i}", f"XFR{i}", "VSSA", "VSSA")

# dummies balance the bus drains
for k in range(3):
    s.nfet(f"MXD{k + 1}", 6000 + 300 * k, 2400, P["w_xfr"], 0.15, 1, "REF", "VSSA", "VCM_B", "VSSA",
           "dummy XFR: REF carries four drains like REP, source on VCM_B so no leakage" if k == 0 else None)
s.write(sys.argv[1])
