dr18_no_injection: whole detector, fast, injection parked and no tone: the read is error alone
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
+ fast=1 tone=0 inject=0 skew_a=0 skew_b=0
.csparam t_stop=2.16u
.include $ROOT/benches/dev/whole_read.inc
.end
