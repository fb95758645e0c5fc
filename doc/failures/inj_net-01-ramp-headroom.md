# inj_net: slope lost to the source's headroom

The first sizing used C_INJ = 1.1 pF and a 27-unit source and sink (270 uA). The common-mode slope at VINP was 22 mV/ns early in the ramp and only 14.6 mV/ns on the rising edge at 2.5 ns after INJ, because D had already reached 1.32 V there. The PMOS source runs at the bias mirror's overdrive of about 0.55 V, so it leaves saturation once D passes about 1.2 V and the ramp bends over before the sampling instant.

The slope at VIN is the slope of D times C_D/C_VIN, where C_D is C_INJ in series with the two C_S and the VIN nodes. We raised C_INJ to 4 pF (two 2 pF units) so that D moves about 0.4 V/ns and sits near 1.1 V at the sampling instant, and raised the source and sink to 44 and 33 units. The slope at 2.5 ns is then set by the current again.

Shown by a development deck of inj_net with four channel loads and mirror stand-ins at tt (first sizing: 14.6 mV/ns rising, 18.6 mV/ns falling).
