profile_fast: the whole detector of detect_fast over its first three cycles, with the solver's counts
.include $ROOT/spice/skewdet.spice
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/sequencer.spice
.include $ROOT/benches/common/harness.spice
.include $ROOT/benches/common/initial.spice
.include $ROOT/benches/common/sampling_grid.spice
xgrid sampling_grid_fast

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xh outp outn read en_ch phi_ch phi_ref vdda vddd whole_circuit
+ fast=1 tone=0.2 skew_a=2p skew_b=-2p

.control
save v(phi_ch)
tran 1n 480n
* every accepted time point, to see where in the 5 ns slot the steps go
wrdata steps.dat v(phi_ch)
rusage all
echo "sim_done = 1"
.endc
.end
