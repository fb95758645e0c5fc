bus_cap: small-signal capacitance of REP and REF with the cells idle and with cell 1 and the reference transferring
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vcmb vcm_b 0 {vdd/4}
vtap cmt_r 0 {vdd/4}
vtapf cmt_f 0 {vdd/4}
.param xon=0
vx xon 0 {xon*vdd}
xsw cmt_r cmt_f 0 0 0 0 0 vcm_b 0 0 0 0 0 0 0 0 0 0 0 xon 0 0 xon 0 xon 0 0 xon
+ rep ref vdda 0 vddd sw_array
vrep rep_b 0 {vdd/4}
vref ref_b 0 {vdd/4}
irep 0 rep ac 1
iref 0 ref ac 1
rrep rep rep_b 1G
rref ref ref_b 1G
.control
foreach x 0 1
alterparam xon=$x
reset
ac lin 1 1meg 1meg
let crep = 1/(2*pi*1e6*abs(imag(1/(v(rep)))))
let cref = 1/(2*pi*1e6*abs(imag(1/(v(ref)))))
print imag(i(vrep))
let c_rep_ff = -1e15/(2*pi*1e6*imag(v(rep)))
let c_ref_ff = -1e15/(2*pi*1e6*imag(v(ref)))
print c_rep_ff c_ref_ff
end
.endc
.end
