# sw_array: track gate resistance above 0.9 V

With the track gate sized at 30 um NMOS and 10 um PMOS (L = 0.15 um), a static operating point of cell 0 gave 57 ohm at 0.6 V, 120 ohm at 0.8 V and 1045 ohm at 1.0 V on VINP. The NMOS runs out of overdrive as the input rises (its threshold grows with the source voltage), and the PMOS, with its well on VDDA, does not turn on until the input is well above 1.1 V. The sampling switch and ISO together add 65 ohm at VCM_B.

The tracking time constant, (R_TRK + R_ISO + R_SAMPLE) x 100 fF, is therefore 18.5 ps at 0.8 V and about 110 ps at 1.0 V, against a 15 ps target. The input reaches 1.0 V and more at the sampling instant whenever the 0.8 Vppd tone and the injected common mode add up. The replica and the reference cell see the same input, so the error cancels between them except for the mismatch of their time constants.

Not fixed in this cut. Wider NMOS devices scale the resistance only linearly, so a real fix needs a lower input common mode, a boosted track gate, or low-threshold devices. Shown by a development operating-point deck of sw_array at tt.
