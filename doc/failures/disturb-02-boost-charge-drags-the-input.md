# disturb: the channel's boost charge dragged the input common mode

The first bootstrapped channel switch was the usual circuit: the boost capacitor is charged to VDD with its bottom plate on ground, and in track its bottom plate is pulled up to the input. Each track therefore takes CB times VIN from VINP and VINN, about 0.2 pC a side every 5 ns with four channels. In the second revision the input common mode is held only through R_B and R_CM (over 1.5 MΩ), so that charge has nowhere to come from. In the first run of the fast ramp deck (`signoff sim benches/dev/inj.toml inj_fast --corner tt --samples 0`, 2026-12-20) the common mode of VINP and VINN fell from 0.80 V at the operating point to 0.62 V before the injection started and to about −0.28 V after 2 µs, and the taps followed it.

We now lift the bottom plate from an NMOS follower of the input (`boot_switch` in the bench's channel), so the boost charge comes from VDD and the input sees only the follower's gate. The gate drive drops to about 0.8 V, so the switch was widened to 32 µm to keep the track time constant near 50 ps. In the next run of the same deck the input common mode stayed between 0.71 and 0.84 V, the injected steps about its mean. Note that a real channel has the same problem: an ADC whose bootstrap or reset charge is drawn from VIN needs its own input buffer, or the common mode needs a DC path that can carry tens of µA without loading the injection.
