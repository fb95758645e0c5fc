# OTA DC gain below 80 dB

With 10/0.5 um output drivers, ota_loop at tt printed dc_gain_fast_db = 77.6 and dc_gain_slow_db = 77.7. The operating point showed the driver's own gds (4.3 uS at 37 uA) as the largest conductance at the output, so the second stage gave only 39.6 dB.

We drew the drivers at 20/1 um. The gain rose to 81.1 dB fast and 80.9 dB slow at tt, and the larger gate capacitance cost only a few degrees of phase margin. At ff_125C_1v98 the gain is 79.2 dB in both settings, so the row still fails at the hot corner. A longer input pair would help but costs headroom (see the input headroom note).
