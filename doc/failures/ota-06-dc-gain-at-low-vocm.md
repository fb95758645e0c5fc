# DC gain lost with the outputs at VDDA/4

Moving VOCM from VDDA/2 to VDDA/4 dropped ota_loop at tt from 81.1 dB to 77.8 dB fast and 78.2 dB slow (`signoff sim benches/dev/int_dev.toml ota_loop --corner tt --samples 0`, 2026-12-20), below the 80 dB row.

With its drain at 0.43 V the 20/1 um driver's output conductance rises from 2.8 uS to 4.1 uS at 37 uA. A sweep of the driver alone (`benches/dev/int_gds.sp`) showed this conductance is nearly independent of L between 1 and 2 um in the kit's bins, and a 30/1.5 um driver indeed gave only 78.3 dB while costing 4 degrees of margin. The largest conductance at FP and FN was the input pair's own (1.0 uS of 1.9 uS).

We went back to the 20/1 um driver and cascoded the input pair with 15/0.5 um PMOS devices whose gates sit on VSSA. A pfet_01v8 needs about 1 V of source-gate voltage, so the pair keeps 0.38 V of source-drain voltage at tt (0.30 V above its saturation voltage) without a new bias line. ota_loop at tt then gave 84.0 dB fast and 83.2 dB slow, with 73.7 degrees of differential margin in both speeds.
