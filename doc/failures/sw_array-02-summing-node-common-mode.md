# Summing-node common mode ran below ground

The first whole-circuit reads at tt were tens of mV with steps of 30 to 60 mV a cycle, against a skew signal of about 0.2 mV a cycle. A development run that saved the cell and summing nodes showed why. The OTA's input common mode has no path to a reference during a read: only reset sets it. Every transfer added common-mode charge, and SUM_P and SUM_N fell from 0.44 V to about -0.25 V within four cycles, where the switch junctions clamp them. The OTA then no longer held the summing nodes together, and the differential error grew to tenths of a mV.

The largest share came from ISO. It opened 5 ns into the transfer with B already on the summing node, and its 40 um channel put about -0.34 V of common mode on the summing nodes each cycle. The sampling switch's own charge left B about 0.2 V below VCM_B after the sample, which the transfer then carried over as well.

We drew ISO at 10 um, a quarter of the sampling switch (it only sits in series during tracking, 55 ohm), with a half-size dummy on B, and gave the sampling switch and XFR half-size dummies on their B and bus sides, each on a local inverter. The common mode of the summing nodes then stayed between 0.42 and 0.43 V over the read, and the per-cycle steps of X fell to a few mV (development run of detect_fast at tt with the internal nodes saved, reltol 1e-4).
