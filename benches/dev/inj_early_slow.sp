inj_early_slow: detect_slow with INJ 0.3 ns earlier against t_s
.include $ROOT/spice/skewdet.spice
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/sequencer.spice
.include $ROOT/benches/common/harness.spice
.include $ROOT/benches/common/initial.spice
.include $ROOT/benches/common/sampling_grid.spice
xgrid sampling_grid_slow shift=0.3n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xh outp outn read en_ch phi_ch phi_ref vdda vddd whole_circuit
+ fast=0 tone=0 skew_a=2p skew_b=-2p t_switch=3.3u shift=0.3n
.csparam t_stop=5.92u
.include $ROOT/benches/dev/whole_read.inc
.end
