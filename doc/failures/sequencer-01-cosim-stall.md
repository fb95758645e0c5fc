# Co-simulated sequencer stalls the transient

The first `sequencer_cosim` fed each kit buffer straight from the dac_bridge and left the ngspice options alone. Under the project tolerances (reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18) the smoke bench `seq_cosim_check` stopped at the first clock edge with "Timestep too small; time = 1e-08, timestep = 2.5e-23". With the default tolerances the same deck ran to the end, and each tolerance alone also passed.

Two things added up. The bridge is an ideal source, and with its ramp placed straight on a buffer gate the step control gave up at the edge. Once that was cured with a series resistor the run still stopped about 2 ps after the first CLK crossing (10.13 ns), which is where the RTL's first output event lands. ngspice prints "Reducing trtol to 1 for xspice 'A' devices" and the tighter truncation control, together with the tight tolerances, rejects steps right after the event.

We now feed every buffer through 200 ohm (0.4 ps with the gate) and put the XSPICE truncation tolerance back to the ngspice default with `.option xtrtol=7` in `benches/common/sequencer.spice`. Each fix alone still stalled at 10.13 ns. Both together let the deck run at the project tolerances, shown by `signoff sim` of `seq_cosim_check` at tt.

ngspice still reports "XSPICE time is behind vtime" (55 times in the 2 us run). The co-simulation can't step back when the analog side rejects a step, and each message shows the Verilog side about 1 ps ahead. The edges in that run all sat within 0.18 ns of the timing table.
