import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from xschem_writer import GridSheet  # noqa: E402
s = GridSheet("cells/gen/bias.py")
for k, n in (("ipin", "IREF"), ("ipin", "FAST"), ("opin", "PB"), ("opin", "NB"), ("opin", "PB_INJ"), ("opin", "NB_INJ"),
             ("opin", "VOCM"), ("opin", "VCM_B"), ("iopin", "VDDA"), ("iopin", "VSSA")):
    s.port(k, n)
s.heading("input mirror")
s.text(300, 30, "FAST is not used here, the OTA switches its own legs. IREF drives every branch open loop, so there is no zero-current state and no start-up circuit.", 0.3)
for i in range(4):
    s.dev("nfet", f"MR{i+1}", ["IREF", "IREF", "VSSA", "VSSA"], "diode unit 2.5 uA, NB = this gate" if i == 0 else "", W=2, L=2)
s.dev("mim", "CNB", ["NB", "VSSA"], "NB filter 0.2 pF", W=10, L=10)
s.dev("res", "RNB", ["IREF", "NB", "VSSA"], "isolates the reference from OTA kickback", W=0.35, L=20)
s.heading("PB diode")
s.dev("nfet", "MN1", ["PB", "IREF", "VSSA", "VSSA"], "5 uA", W=4, L=2)
s.dev("pfet", "MP1", ["PB", "PB", "VDDA", "VDDA"], "PB diode: 1 uA per um of W at L = 1", W=5, L=1)
s.dev("mim", "CPB", ["VDDA", "PB"], "PB filter 0.2 pF", W=10, L=10)
s.heading("injection driver bias")
s.dev("nfet", "MN2", ["PB_INJ", "IREF", "VSSA", "VSSA"], "5 uA", W=4, L=2)
s.dev("pfet", "MP2", ["PB_INJ", "PB_INJ", "VDDA", "VDDA"], "diode 1/2 at 5 uA: a 2/2 unit of the driver carries 10 uA", W=1, L=2)
s.dev("mim", "CPBI", ["VDDA", "PB_INJ"], "kickback filter 0.5 pF", W=15.6, L=15.6)
s.dev("pfet", "MP3", ["NB_INJ", "PB", "VDDA", "VDDA"], "5 uA", W=5, L=1)
s.dev("nfet", "MN3", ["NB_INJ", "NB_INJ", "VSSA", "VSSA"], "diode 1/2 at 5 uA: a 2/2 unit of the driver carries 10 uA", W=1, L=2)
s.dev("mim", "CNBI", ["NB_INJ", "VSSA"], "kickback filter 0.5 pF", W=15.6, L=15.6)
s.heading("VOCM divider, 2 + 2 units of 100 k")
s.dev("res", "RO1", ["VDDA", "VO1", "VSSA"], "unit 100 k", W=0.35, L=100)
s.dev("res", "RO2", ["VO1", "VOCM", "VSSA"], "", W=0.35, L=100)
s.dev("res", "RO3", ["VOCM", "VO2", "VSSA"], "", W=0.35, L=100)
s.dev("res", "RO4", ["VO2", "VSSA", "VSSA"], "", W=0.35, L=100)
s.dev("mim", "CO1", ["VOCM", "VSSA"], "1 pF, 100 ns with the 100 k source", W=22, L=22)
s.heading("VCM_B divider, 3 + 1 units of 100 k")
s.text(300, 0, "Each injection cycle dumps a few tens of fC on VCM_B. We keep it passive with 4 pF of MIM, about 4 mV per dump, recovering with the 75 k source in 300 ns. A buffer can replace it if the disturbance matters.", 0.3)
s.dev("res", "RB1", ["VDDA", "VB1", "VSSA"], "", W=0.35, L=100)
s.dev("res", "RB2", ["VB1", "VB2", "VSSA"], "", W=0.35, L=100)
s.dev("res", "RB3", ["VB2", "VCM_B", "VSSA"], "", W=0.35, L=100)
s.dev("res", "RB4", ["VCM_B", "VSSA", "VSSA"], "", W=0.35, L=100)
for i in range(4):
    s.dev("mim", f"CB{i+1}", ["VCM_B", "VSSA"], "decoupling 1 pF unit" if i == 0 else "", W=22, L=22)
s.write(sys.argv[1])
