* sequencer_cosim: sequencer.sv run by Icarus inside ngspice, kit buffers on every output
* Needs the compiled RTL: iverilog -g2012 -o build/rtl/sequencer.vvp rtl/sequencer.sv

.subckt sequencer_cosim CLK RST_N RUN FAST CHAN0 CHAN1 FRAME INJ EN0 EN1 EN2 EN3 EN4 ISO0 ISO1 ISO2 ISO3 ISO4
+ JOIN0 JOIN1 JOIN2 JOIN3 JOIN4 XFR0 XFR1 XFR2 XFR3 XFR4 POL RST READ REF_WIN FAST_LATCHED VDDD VSSD

* inputs sliced at mid-supply
* The d_cosim input vector follows the module's port order, bus bits MSB first.
aseq_in [CLK RST_N RUN FAST CHAN1 CHAN0 FRAME]
+ [d_clk d_rst_n d_run d_fast d_chan1 d_chan0 d_frame] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* RTL
aseq_core [d_clk d_rst_n d_run d_fast d_chan1 d_chan0 d_frame]
+ [q_inj q_en4 q_en3 q_en2 q_en1 q_en0 q_iso4 q_iso3 q_iso2
+ q_iso1 q_iso0 q_join4 q_join3 q_join2 q_join1 q_join0 q_xfr4 q_xfr3
+ q_xfr2 q_xfr1 q_xfr0 q_pol q_rst q_read q_ref_win q_fast_latched] null seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1e-12

* back to analog
aseq_out [q_inj q_en4 q_en3 q_en2 q_en1 q_en0 q_iso4 q_iso3 q_iso2
+ q_iso1 q_iso0 q_join4 q_join3 q_join2 q_join1 q_join0 q_xfr4 q_xfr3
+ q_xfr2 q_xfr1 q_xfr0 q_pol q_rst q_read q_ref_win q_fast_latched]
+ [a_inj a_en4 a_en3 a_en2 a_en1 a_en0 a_iso4 a_iso3 a_iso2
+ a_iso1 a_iso0 a_join4 a_join3 a_join2 a_join1 a_join0 a_xfr4 a_xfr3
+ a_xfr2 a_xfr1 a_xfr0 a_pol a_rst a_read a_ref_win a_fast_latched] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* output buffers on VDDD
xbuf_inj a_inj VSSD VSSD VDDD VDDD INJ sky130_fd_sc_hd__buf_2
xbuf_en4 a_en4 VSSD VSSD VDDD VDDD EN4 sky130_fd_sc_hd__buf_2
xbuf_en3 a_en3 VSSD VSSD VDDD VDDD EN3 sky130_fd_sc_hd__buf_2
xbuf_en2 a_en2 VSSD VSSD VDDD VDDD EN2 sky130_fd_sc_hd__buf_2
xbuf_en1 a_en1 VSSD VSSD VDDD VDDD EN1 sky130_fd_sc_hd__buf_2
xbuf_en0 a_en0 VSSD VSSD VDDD VDDD EN0 sky130_fd_sc_hd__buf_2
xbuf_iso4 a_iso4 VSSD VSSD VDDD VDDD ISO4 sky130_fd_sc_hd__buf_2
xbuf_iso3 a_iso3 VSSD VSSD VDDD VDDD ISO3 sky130_fd_sc_hd__buf_2
xbuf_iso2 a_iso2 VSSD VSSD VDDD VDDD ISO2 sky130_fd_sc_hd__buf_2
xbuf_iso1 a_iso1 VSSD VSSD VDDD VDDD ISO1 sky130_fd_sc_hd__buf_2
xbuf_iso0 a_iso0 VSSD VSSD VDDD VDDD ISO0 sky130_fd_sc_hd__buf_2
xbuf_join4 a_join4 VSSD VSSD VDDD VDDD JOIN4 sky130_fd_sc_hd__buf_2
xbuf_join3 a_join3 VSSD VSSD VDDD VDDD JOIN3 sky130_fd_sc_hd__buf_2
xbuf_join2 a_join2 VSSD VSSD VDDD VDDD JOIN2 sky130_fd_sc_hd__buf_2
xbuf_join1 a_join1 VSSD VSSD VDDD VDDD JOIN1 sky130_fd_sc_hd__buf_2
xbuf_join0 a_join0 VSSD VSSD VDDD VDDD JOIN0 sky130_fd_sc_hd__buf_2
xbuf_xfr4 a_xfr4 VSSD VSSD VDDD VDDD XFR4 sky130_fd_sc_hd__buf_2
xbuf_xfr3 a_xfr3 VSSD VSSD VDDD VDDD XFR3 sky130_fd_sc_hd__buf_2
xbuf_xfr2 a_xfr2 VSSD VSSD VDDD VDDD XFR2 sky130_fd_sc_hd__buf_2
xbuf_xfr1 a_xfr1 VSSD VSSD VDDD VDDD XFR1 sky130_fd_sc_hd__buf_2
xbuf_xfr0 a_xfr0 VSSD VSSD VDDD VDDD XFR0 sky130_fd_sc_hd__buf_2
xbuf_pol a_pol VSSD VSSD VDDD VDDD POL sky130_fd_sc_hd__buf_2
xbuf_rst a_rst VSSD VSSD VDDD VDDD RST sky130_fd_sc_hd__buf_2
xbuf_read a_read VSSD VSSD VDDD VDDD READ sky130_fd_sc_hd__buf_2
xbuf_ref_win a_ref_win VSSD VSSD VDDD VDDD REF_WIN sky130_fd_sc_hd__buf_2
xbuf_fast_latched a_fast_latched VSSD VSSD VDDD VDDD FAST_LATCHED sky130_fd_sc_hd__buf_2
.ends sequencer_cosim
