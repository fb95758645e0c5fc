* sequencer_cosim: sequencer.sv run by Icarus inside ngspice
* Needs the compiled RTL: iverilog -g2012 -o build/rtl/sequencer.vvp rtl/sequencer.sv

* ngspice cuts trtol to 1 once an XSPICE device is present, and at the project's tolerances the
* transient then stalls at the first output edge. We put back the default of 7.
.option xtrtol=7

.subckt sequencer_cosim CLK RST_N RUN FAST CHAN0 CHAN1 FRAME INJ INJ_EN EN0 EN1 EN2 EN3 EN4
+ ISO0 ISO1 ISO2 ISO3 ISO4 JOIN0 JOIN1 JOIN2 JOIN3 JOIN4 XFR0 XFR1 XFR2 XFR3 XFR4
+ POL CHOP RST READ REF_WIN FAST_LATCHED VDDD VSSD

* inputs sliced at mid-supply
* The d_cosim input vector follows the module's port order, bus bits MSB first.
aseq_in [CLK RST_N RUN FAST CHAN1 CHAN0 FRAME]
+ [d_clk d_rst_n d_run d_fast d_chan1 d_chan0 d_frame] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* RTL
aseq_core [d_clk d_rst_n d_run d_fast d_chan1 d_chan0 d_frame]
+ [q_inj q_inj_en q_en4 q_en3 q_en2 q_en1 q_en0 q_iso4 q_iso3 q_iso2
+ q_iso1 q_iso0 q_join4 q_join3 q_join2 q_join1 q_join0 q_xfr4 q_xfr3
+ q_xfr2 q_xfr1 q_xfr0 q_pol q_chop q_rst q_read q_ref_win q_fast_latched] null seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1e-12

* back to analog
aseq_out [q_inj q_inj_en q_en4 q_en3 q_en2 q_en1 q_en0 q_iso4 q_iso3 q_iso2
+ q_iso1 q_iso0 q_join4 q_join3 q_join2 q_join1 q_join0 q_xfr4 q_xfr3
+ q_xfr2 q_xfr1 q_xfr0 q_pol q_chop q_rst q_read q_ref_win q_fast_latched]
+ [a_inj a_inj_en a_en4 a_en3 a_en2 a_en1 a_en0 a_iso4 a_iso3 a_iso2
+ a_iso1 a_iso0 a_join4 a_join3 a_join2 a_join1 a_join0 a_xfr4 a_xfr3
+ a_xfr2 a_xfr1 a_xfr0 a_pol a_chop a_rst a_read a_ref_win a_fast_latched] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p

* outputs
* The bridge is an ideal source, so each output leaves through 200 ohm, the drive of a small kit
* cell. The IP's own phase drivers are the first transistor stage; buffering here as well cost three
* quarters of a whole-circuit run. Without the resistor ngspice stalls at the first clock edge at the
* project's tolerances (timestep too small).
rout_inj a_inj INJ 200
rout_inj_en a_inj_en INJ_EN 200
rout_en4 a_en4 EN4 200
rout_en3 a_en3 EN3 200
rout_en2 a_en2 EN2 200
rout_en1 a_en1 EN1 200
rout_en0 a_en0 EN0 200
rout_iso4 a_iso4 ISO4 200
rout_iso3 a_iso3 ISO3 200
rout_iso2 a_iso2 ISO2 200
rout_iso1 a_iso1 ISO1 200
rout_iso0 a_iso0 ISO0 200
rout_join4 a_join4 JOIN4 200
rout_join3 a_join3 JOIN3 200
rout_join2 a_join2 JOIN2 200
rout_join1 a_join1 JOIN1 200
rout_join0 a_join0 JOIN0 200
rout_xfr4 a_xfr4 XFR4 200
rout_xfr3 a_xfr3 XFR3 200
rout_xfr2 a_xfr2 XFR2 200
rout_xfr1 a_xfr1 XFR1 200
rout_xfr0 a_xfr0 XFR0 200
rout_pol a_pol POL 200
rout_chop a_chop CHOP 200
rout_rst a_rst RST 200
rout_read a_read READ 200
rout_ref_win a_ref_win REF_WIN 200
rout_fast_latched a_fast_latched FAST_LATCHED 200
.ends sequencer_cosim
