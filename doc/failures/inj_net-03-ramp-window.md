# inj_net: ramp too short for both a level match and a linear window

The ramp at the taps was about 92 mV and 3.1 ns long. Its current flows through C_CP into the 50 Ω
source, so every ramp starts with a step of about 22 mV at the taps and ends with the same step
down, and the tap crosses the middle of its swing about 0.7 ns ahead of the ramp's centre in time.
For the taps to sit at the same level at t_s on rising and falling cycles, the linear ramp before
t_s on the two cycles could add up to only about 1.4 ns. t_s therefore had about 0.7 ns of linear
ramp before it, the rising ramp started only 0.9 ns before t_s, and the slope at t_s − 1 ns was that
of the step, not of the ramp. Moving INJ 0.3 ns early put t_s on the step.

The ramp's length at a given slope is the swing of D times C_D over the driver's current, where C_D
is C_INJ in series with the two C_S and the VIN nodes. We raised C_S from 1.25 to 1.75 pF and C_INJ
from 8 to 12 pF, so the same 1.3 mA and the same swing of D give a ramp about 1.37 times longer at
the same slope (129 mV at the taps). R_B went from 360 to 336 kΩ to keep R_B C_INJ at 1.67 times
R_CM C_S, and the bottom-plate estimates CPX and CPD were scaled with their caps. R_DLY was cut from
33 to 22 kΩ, which puts the taps at one level at t_s on rising and falling cycles (474.0 and
473.3 mV).

In `signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0` (2026-12-20) the rising
ramp now starts 1.35 ns and the falling one 1.45 ns before t_s, the slope stays within about +15%
and −11% of its value at t_s from t_s − 1 ns to t_s + 1 ns, the slopes at t_s are +32.6 and
−29.6 mV/ns, and the gain is 0.0961 mV/ps/cycle. The cost is a larger common-mode step at VIN, and
the held samples' disturbance rose with it from 0.545 to 0.706 mV (`disturb` at tt). The tap's offset from its mean at t_s is mostly the cells' own track-switch charge,
which the ramp cannot remove (see the attempts on delta).
