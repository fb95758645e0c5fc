# Reset switches drag VOCM to a rail

The startup bench holds RST high during and after the supply ramp. At tt the fast copy settled with VOCM at 1.785 V and both outputs at 1.789 V, and the slow copy settled with VOCM and both outputs near 0 V. The bench rejects this as a wrong operating point and prints no figure.

In reset the output-plate transmission gates tie OUTP and OUTN to VOCM, which the bias cell makes with a 100 kOhm divider. The OTA output stage sources up to 80 uA in the fast setting, so it can carry VOCM anywhere. Once VOCM and both outputs are near a rail, the CMFB difference amplifier has no working input range left and the first stage stays wherever its load balance puts it. The same op with reset released (ota_loop, int_step) is normal, so the fault needs all three cells: the reset switches, the high-impedance VOCM and the CMFB range.

This is open. The options we see are a VOCM buffer in bias that can absorb the OTA's output current, a reset that ties the output plates to VOCM only through a high resistance while the OTA's own CMFB holds the common mode, or a CMFB reference that is not the net the reset switches load. int_step runs with reset off for now and gives the summing nodes a bench-only 100 MOhm path to VCM_B.
