inj_early_fast: detect_fast with INJ 0.3 ns earlier against t_s
.include $ROOT/spice/skewdet.spice
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/sequencer.spice
.include $ROOT/benches/common/harness.spice
.include $ROOT/benches/common/initial.spice
.include $ROOT/benches/common/sampling_grid.spice
xgrid sampling_grid_fast shift=0.3n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xh outp outn read en_ch phi_ch phi_ref vdda vddd whole_circuit
+ fast=1 tone=0.2 skew_a=2p skew_b=-2p shift=0.3n
.csparam t_stop=2.16u
.include $ROOT/benches/dev/whole_read.inc
.end
