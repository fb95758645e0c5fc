# Fingered fast tail loses the output common mode at ff

The first extracted run of `signoff/ota.toml` gave a fast DC gain of 27.5 dB and a differential crossover of 3.0 MHz at ff_125C_1v98, against 67.8 dB and 15.6 MHz on the schematic at the same corner. The phase margin row still read 110.9 deg and passed, because the loop crossed over so low. The `.op` of one fast copy showed both outputs at 84 mV and FP and FN at 0.579 V, against 0.435 V and 0.521 V on the schematic.

The layout had drawn the fast tail MT2 (15/1 um) as three 5 um fingers. The PB diode in the bias cell is one 5/1 um device, so three equal fingers make a true 3:1 mirror, while the schematic's single 15 um finger carries less than three times the diode current. With the larger tail the pair pushes FP and FN up, the NMOS drivers pull the outputs down, and the CMFB runs out of range on MLP3 and MLN3. Splitting only MT2 in the schematic netlist reproduced the fault (outputs at 75 mV), and splitting the input pair, the drivers and the output loads without MT2 did not (outputs within 3 mV of the schematic).

We drew MT2 as one 15 um finger, exactly as in the schematic, and the extracted run then gave the ff figures below. The schematic's own margin is thin, though: a tail mirrored to its true ratio, or some mismatch in the same direction, moves the fast first stage off balance at ff_125C_1v98. The first-stage load balance or the CMFB's range there needs a look on the schematic.
