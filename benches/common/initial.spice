* Initial conditions of the switch array's floating nodes in the whole-circuit benches
* The operating point leaves the cells' plates, mid nodes and J bus near 0 V, where nothing
* holds them. The first track would then pull each tap down by about 10 mV, which the taps'
* 8 us time constant keeps through every judged frame. In operation they sit near VCM_B.
.ic v(xh.xdut.xsw.x0.tp)={vdd/4} v(xh.xdut.xsw.x0.tn)={vdd/4} v(xh.xdut.xsw.x0.b)={vdd/4} v(xh.xdut.xsw.x0.w)={vdd/4}
.ic v(xh.xdut.xsw.x0.mp)={vdd/4} v(xh.xdut.xsw.x0.mn)={vdd/4}
.ic v(xh.xdut.xsw.x1.tp)={vdd/4} v(xh.xdut.xsw.x1.tn)={vdd/4} v(xh.xdut.xsw.x1.b)={vdd/4} v(xh.xdut.xsw.x1.w)={vdd/4}
.ic v(xh.xdut.xsw.x1.mp)={vdd/4} v(xh.xdut.xsw.x1.mn)={vdd/4}
.ic v(xh.xdut.xsw.x2.tp)={vdd/4} v(xh.xdut.xsw.x2.tn)={vdd/4} v(xh.xdut.xsw.x2.b)={vdd/4} v(xh.xdut.xsw.x2.w)={vdd/4}
.ic v(xh.xdut.xsw.x2.mp)={vdd/4} v(xh.xdut.xsw.x2.mn)={vdd/4}
.ic v(xh.xdut.xsw.x3.tp)={vdd/4} v(xh.xdut.xsw.x3.tn)={vdd/4} v(xh.xdut.xsw.x3.b)={vdd/4} v(xh.xdut.xsw.x3.w)={vdd/4}
.ic v(xh.xdut.xsw.x3.mp)={vdd/4} v(xh.xdut.xsw.x3.mn)={vdd/4}
.ic v(xh.xdut.xsw.x4.tp)={vdd/4} v(xh.xdut.xsw.x4.tn)={vdd/4} v(xh.xdut.xsw.x4.b)={vdd/4} v(xh.xdut.xsw.x4.w)={vdd/4}
.ic v(xh.xdut.xsw.x4.mp)={vdd/4} v(xh.xdut.xsw.x4.mn)={vdd/4}
.ic v(xh.xdut.xsw.jp)={vdd/4} v(xh.xdut.xsw.jn)={vdd/4}
.ic v(xh.xdut.xsw.jdp)={vdd/4} v(xh.xdut.xsw.jdn)={vdd/4}
