* transient and data file shared by the whole-circuit development decks
.control
save v(outp) v(outn) v(read) v(en_ch) v(phi_ch) v(phi_ref) i(vdda)
+ v(xh.xdut.cmt_r) v(xh.xdut.cmt_f) v(xh.xdut.sum_p) v(xh.xdut.sum_n)
tran 1n $&t_stop
let x = v(outp) - v(outn)
let idd = -i(vdda)
wrdata whole.dat x v(read) v(en_ch) v(phi_ch) v(phi_ref) idd
+ v(xh.xdut.cmt_r) v(xh.xdut.cmt_f) v(xh.xdut.sum_p) v(xh.xdut.sum_n)
.endc
