dr2_no_injection: whole detector with INJ held low, two reads, the read expressed as charge
.include $ROOT/spice/skewdet.spice
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/sequencer.spice
.include $ROOT/benches/common/harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xh outp outn read en_ch phi_ch phi_ref vdda vddd whole_circuit
+ fast=1 tone=0.2 skew_a=0 skew_b=0 inject=0

.control
save v(outp) v(outn) v(read) v(en_ch) v(phi_ch) v(phi_ref) i(vdda)
tran 1n 2.2u
let x = v(outp) - v(outn)
let idd = -i(vdda)
wrdata zero.dat x v(read) v(en_ch) v(phi_ch) v(phi_ref) idd
.endc
.end
