* skewdet: common-mode injection timing-skew detector, top level

.subckt skewdet INP INN VINP VINN VCM_IN IREF PHI_SH0 PHI_SH1 PHI_SH2 PHI_SH3 PHI_REF
+ INJ INJ_EN EN0 EN1 EN2 EN3 EN4 ISO0 ISO1 ISO2 ISO3 ISO4 JOIN0 JOIN1 JOIN2 JOIN3 JOIN4
+ XFR0 XFR1 XFR2 XFR3 XFR4 POL CHOP RST FAST OUTP OUTN VDDA VSSA VDDD VSSD

* analog cells
xinj INP INN VINP VINN CMT_R CMT_F VCM_IN VCM_B INJ_D INJ_EN_D PB_INJ NB_INJ VDDA VSSA inj_net
xsw CMT_R CMT_F PHI_SH0 PHI_SH1 PHI_SH2 PHI_SH3 PHI_REF VCM_B
+ EN0_D EN1_D EN2_D EN3_D EN4_D ISO0_D ISO1_D ISO2_D ISO3_D ISO4_D
+ JOIN0_D JOIN1_D JOIN2_D JOIN3_D JOIN4_D XFR0_D XFR1_D XFR2_D XFR3_D XFR4_D
+ REP REF VDDA VSSA VDDD sw_array
xint REP REF SUM_P SUM_N OUTP OUTN AIP AIN AOP AON POL_D CHOP_D RST_D VCM_B VOCM VDDA VSSA int_caps
xota AIP AIN AOP AON VOCM FAST_D PB NB VDDA VSSA ota
xbias IREF FAST_D PB NB PB_INJ NB_INJ VOCM VCM_B VDDA VSSA bias

* phase drivers
* buf_2 for EN and ISO, whose switch gates are 60 to 100 fF; buf_1 elsewhere, loads under 15 fF
xdrv_inj INJ VSSD VSSD VDDD VDDD INJ_D sky130_fd_sc_hd__buf_1
xdrv_injen INJ_EN VSSD VSSD VDDD VDDD INJ_EN_D sky130_fd_sc_hd__buf_1
xdrv_en0 EN0 VSSD VSSD VDDD VDDD EN0_D sky130_fd_sc_hd__buf_2
xdrv_en1 EN1 VSSD VSSD VDDD VDDD EN1_D sky130_fd_sc_hd__buf_2
xdrv_en2 EN2 VSSD VSSD VDDD VDDD EN2_D sky130_fd_sc_hd__buf_2
xdrv_en3 EN3 VSSD VSSD VDDD VDDD EN3_D sky130_fd_sc_hd__buf_2
xdrv_en4 EN4 VSSD VSSD VDDD VDDD EN4_D sky130_fd_sc_hd__buf_2
xdrv_iso0 ISO0 VSSD VSSD VDDD VDDD ISO0_D sky130_fd_sc_hd__buf_2
xdrv_iso1 ISO1 VSSD VSSD VDDD VDDD ISO1_D sky130_fd_sc_hd__buf_2
xdrv_iso2 ISO2 VSSD VSSD VDDD VDDD ISO2_D sky130_fd_sc_hd__buf_2
xdrv_iso3 ISO3 VSSD VSSD VDDD VDDD ISO3_D sky130_fd_sc_hd__buf_2
xdrv_iso4 ISO4 VSSD VSSD VDDD VDDD ISO4_D sky130_fd_sc_hd__buf_2
xdrv_join0 JOIN0 VSSD VSSD VDDD VDDD JOIN0_D sky130_fd_sc_hd__buf_1
xdrv_join1 JOIN1 VSSD VSSD VDDD VDDD JOIN1_D sky130_fd_sc_hd__buf_1
xdrv_join2 JOIN2 VSSD VSSD VDDD VDDD JOIN2_D sky130_fd_sc_hd__buf_1
xdrv_join3 JOIN3 VSSD VSSD VDDD VDDD JOIN3_D sky130_fd_sc_hd__buf_1
xdrv_join4 JOIN4 VSSD VSSD VDDD VDDD JOIN4_D sky130_fd_sc_hd__buf_1
xdrv_xfr0 XFR0 VSSD VSSD VDDD VDDD XFR0_D sky130_fd_sc_hd__buf_1
xdrv_xfr1 XFR1 VSSD VSSD VDDD VDDD XFR1_D sky130_fd_sc_hd__buf_1
xdrv_xfr2 XFR2 VSSD VSSD VDDD VDDD XFR2_D sky130_fd_sc_hd__buf_1
xdrv_xfr3 XFR3 VSSD VSSD VDDD VDDD XFR3_D sky130_fd_sc_hd__buf_1
xdrv_xfr4 XFR4 VSSD VSSD VDDD VDDD XFR4_D sky130_fd_sc_hd__buf_1
xdrv_pol POL VSSD VSSD VDDD VDDD POL_D sky130_fd_sc_hd__buf_1
xdrv_chop CHOP VSSD VSSD VDDD VDDD CHOP_D sky130_fd_sc_hd__buf_1
xdrv_rst RST VSSD VSSD VDDD VDDD RST_D sky130_fd_sc_hd__buf_1
xdrv_fast FAST VSSD VSSD VDDD VDDD FAST_D sky130_fd_sc_hd__buf_1

* wire estimates between cells
* The taps run to five cells each as matched stars, so both carry the same estimate. The summing
* nodes lie inside int_caps, whose extracted netlist carries their wiring.
cw_cmtr CMT_R VSSA 10f
cw_cmtf CMT_F VSSA 10f
cw_rep REP VSSA 4f
cw_ref REF VSSA 4f
cw_aip AIP VSSA 2f
cw_ain AIN VSSA 2f
cw_aop AOP VSSA 3f
cw_aon AON VSSA 3f
cw_outp OUTP VSSA 5f
cw_outn OUTN VSSA 5f
cw_vinp VINP VSSA 15f
cw_vinn VINN VSSA 15f
cw_vcmb VCM_B VSSA 10f
.ends skewdet
