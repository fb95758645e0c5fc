int_margins: OTA saturation margins, V_DS - V_DSAT of every analog device, and the output common mode, fast and slow

* The integrator sits in reset (Cf shorted), which is its own DC state; both speeds side by side.
* Run with --schematic so that the device names stay as drawn.

.param cout=6.92 cbus=3.02

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xbrst vddd 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xbpol vddd 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbchop 0 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1
xbfast vddd 0 0 vddd vddd fhi sky130_fd_sc_hd__buf_1
xbslow 0 0 0 vddd vddd flo sky130_fd_sc_hd__buf_1

.subckt integ fast vdda pol chop rst
iref vdda iref 10u
xbias iref fast pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xota aip ain aop aon vocm fast pb nb vdda 0 ota
xcaps rep ref sum_p sum_n outp outn aip ain aop aon pol chop rst vcm_b vocm vdda 0 int_caps
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
.ends

xf fhi vdda pol chop rst integ
xs flo vdda pol chop rst integ

.control
op
echo "node levels: fast VOCM $&v(xf.vocm) VCM_B $&v(xf.vcm_b) OUT $&v(xf.outp) $&v(xf.outn) SUM $&v(xf.sum_p) TAIL $&v(xf.xota.tail) FP $&v(xf.xota.fp) CS1 $&v(xf.xota.cs1) CMC $&v(xf.xota.cmc) PB $&v(xf.pb) NB $&v(xf.nb)"
echo "node levels: slow VOCM $&v(xs.vocm) VCM_B $&v(xs.vcm_b) OUT $&v(xs.outp) $&v(xs.outn) SUM $&v(xs.sum_p) TAIL $&v(xs.xota.tail) FP $&v(xs.xota.fp) CS1 $&v(xs.xota.cs1) CMC $&v(xs.xota.cmc) PB $&v(xs.pb) NB $&v(xs.nb)"
* output common mode against VOCM, and the share of the CMFB's tail steered into the CMC diode
* (0.5 is mid-range)
foreach side f s
  let cm_mv = 1000*((v(x{$side}.outp) + v(x{$side}.outn))/2 - v(x{$side}.vocm))
  let itail = @m.x{$side}.xota.xmc1.msky130_fd_pr__pfet_01v8[id] + @m.x{$side}.xota.xmc2.msky130_fd_pr__pfet_01v8[id] + @m.x{$side}.xota.xmc3.msky130_fd_pr__pfet_01v8[id] + @m.x{$side}.xota.xmc4.msky130_fd_pr__pfet_01v8[id]
  let steer = @m.x{$side}.xota.xmcx.msky130_fd_pr__nfet_01v8[id] / itail
  echo "out_cm_{$side}_mv = $&cm_mv"
  echo "cmfb_steer_{$side} = $&steer"
end
foreach side f s
  foreach dev mlp1 mlp2 mlp3 mln1 mln2 mln3 mcx mcy
    let id = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8[id]
    let vds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let gds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $side $dev id $&id vds $&vds vdsat $&vdsat gds $&gds margin $&margin"
  end
  foreach dev mdp mdn
    let id = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
    let vds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let gds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[gds]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $side $dev id $&id vds $&vds vdsat $&vdsat gds $&gds margin $&margin"
  end
  foreach dev mt1 mt2 mop1 mop2 mon1 mon2 mc1 mc2 mc3 mc4
    let id = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8[id]
    let vds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    let gds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8[gds]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $side $dev id $&id vds $&vds vdsat $&vdsat gds $&gds margin $&margin"
  end
  foreach dev mip min mcl1 mcl2 msp mrp msn mrn
    let id = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
    let vds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let gds = @m.x{$side}.xota.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[gds]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $side $dev id $&id vds $&vds vdsat $&vdsat gds $&gds margin $&margin"
  end
end
.endc
.end
