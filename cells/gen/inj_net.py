import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem_writer import Sheet  # noqa: E402

P = dict(cinj=31.47, cinj_n=2, ratio_p=38, ratio_n=33, unit_w=2, unit_l=2, rcm_l=705, rb_l=170, sw_n=4, sw_p=16)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    P[key] = float(value)

s = Sheet("cells/gen/inj_net.py")
ports = [("ipin", "INP"), ("ipin", "INN"), ("iopin", "VINP"), ("iopin", "VINN"), ("ipin", "VCM_IN"),
         ("ipin", "INJ"), ("ipin", "PB_INJ"), ("ipin", "NB_INJ"), ("iopin", "VDDA"), ("iopin", "VSSA")]
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, -400, 40 * i)

# coupling caps, four 1 pF units a side
for side, inp, vin, x0 in (("P", "INP", "VINP", 0), ("N", "INN", "VINN", 1400)):
    for k in range(4):
        s.mim(f"CCP_{side}{k + 1}", x0 + 160 * k, 0, 22.21, 22.21, vin, inp,
              "1 pF unit" if k == 0 else None)
    s.text(x0, -120, f"C_CP {side}: 4 x 1 pF, top plates on {vin} (input high-pass near 1 MHz with R_CM)")

# common-mode resistors and their bridges
for side, vin, x0 in (("P", "VINP", 0), ("N", "VINN", 1400)):
    s.res(f"RCM_{side}", x0, 300, 5.73, P["rcm_l"], vin, "X", "VSSA",
          "40 k, 4040 um2 so the pair matches to 0.05%")
    s.mim(f"CS_{side}", x0 + 500, 300, 16.44, 16.44, vin, "X", "C_S 0.55 pF")

# injection cap and bias resistor
for k in range(int(P["cinj_n"])):
    s.mim(f"CINJ{k + 1}", 160 * k, 600, P["cinj"], P["cinj"], "X", "D",
          "C_INJ 2 pF unit: large against C_S, so D sees about 0.85 pF" if k == 0 else None)
s.res("RB", 500, 800, 1.41, P["rb_l"], "X", "VCM_IN", "VSSA",
      "R_B 40 k: 4% of I_INJ lost during the ramp")

# input inverter
s.text(0, 820, "driver")
s.pfet("MP_IN", 0, 900, 2, 0.15, 1, "INJ_B", "INJ", "VDDA", "VDDA", "drives 40 fF of switch gates")
s.nfet("MN_IN", 0, 1100, 1, 0.15, 1, "INJ_B", "INJ", "VSSA", "VSSA")

# current-starved output stage
Wp, nfp = P["ratio_p"] * P["unit_w"], int(P["ratio_p"])
Wn, nfn = P["ratio_n"] * P["unit_w"], int(P["ratio_n"])
s.pfet("MP_SRC", 700, 900, f"{Wp:g}", P["unit_l"], nfp, "PU", "PB_INJ", "VDDA", "VDDA",
       f"source: {P['ratio_p']:g} bias units, about {10 * P['ratio_p']:g} uA, extra units make up for the rising edge's lost headroom")
s.pfet("MP_SW", 700, 1100, P["sw_p"], 0.15, 4, "D", "INJ_B", "PU", "VDDA", "switch: under 100 mV drop")
s.nfet("MN_SW", 700, 1300, P["sw_n"], 0.15, 1, "D", "INJ_B", "PD", "VSSA", "switch: under 100 mV drop")
s.nfet("MN_SRC", 700, 1500, f"{Wn:g}", P["unit_l"], nfn, "PD", "NB_INJ", "VSSA", "VSSA",
       f"sink: {P['ratio_n']:g} bias units, about {10 * P['ratio_n']:g} uA")
s.text(700, 1650, "Ramp current is 10 uA per bias unit (W 2, L 2, one finger each). Keep W = 2 nf when the count changes.")
s.write(sys.argv[1])
