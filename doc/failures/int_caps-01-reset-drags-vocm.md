# Reset switches drag VOCM to a rail

The startup bench holds RST high during and after the supply ramp. At tt the fast copy settled with VOCM at 1.785 V and both outputs at 1.789 V, and the slow copy settled with VOCM and both outputs near 0 V. The bench rejects this as a wrong operating point and prints no figure.

In reset the output-plate transmission gates tie OUTP and OUTN to VOCM, which the bias cell makes with a 100 kOhm divider. The OTA output stage sources up to 80 uA in the fast setting, so it can carry VOCM anywhere. Once VOCM and both outputs are near a rail, the CMFB difference amplifier has no working input range left and the first stage stays wherever its load balance puts it. The same op with reset released (ota_loop, int_step) is normal, so the fault needs all three cells: the reset switches, the high-impedance VOCM and the CMFB range.

We changed the output-plate reset. A strong transmission gate now shorts OUTP to OUTN, so in reset the OTA's differential output is held at zero while its own CMFB keeps the common mode at VOCM, and the OTA no longer fights the switch in common mode. The ties to VOCM are kept but made weak (0.42/6 um, about 100 kOhm), so they only hold Cf when the OTA is off. With this change startup at tt settled in 0.98 us with RST high (`signoff sim signoff/skewdet.toml startup --corner tt`).
