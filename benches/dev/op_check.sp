op_check: floating nodes of the switch array at the start of a transient, with initial conditions
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vcmb vcm_b 0 {vdd/4}
vtap cmt_r 0 {vdd/4}
vtapf cmt_f 0 {vdd/4}
xsw cmt_r cmt_f 0 0 0 0 0 vcm_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rep ref vdda 0 vddd sw_array
rrep rep vcm_b 1k
rref ref vcm_b 1k
.ic v(xsw.x1.tp)={vdd/4} v(xsw.jp)={vdd/4}
.control
tran 1p 10p
meas tran tp0 find v(xsw.x1.tp) at=5p
meas tran tn0 find v(xsw.x1.tn) at=5p
meas tran jp0 find v(xsw.jp) at=5p
meas tran jdp0 find v(xsw.jdp) at=5p
meas tran vl0 find v(xsw.x1.vl) at=5p
.endc
.end
