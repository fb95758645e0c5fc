* Bench-side models of the ADC channel, clock drivers and control buffers

* One channel's sampling network, bottom-plate sampled as a SAR channel is: the bottom-plate switch
* opens on PHI's fall and sets the sampling instant, and the input switches open about 0.1 ns later,
* so their charge reaches the input after the sample.
.subckt channel_load VINP VINN PHI VDD VSS
X1 PHI VSS VSS VDD VDD PHI_B sky130_fd_sc_hd__inv_1
X2 PHI_B VSS VSS VDD VDD PHI_D sky130_fd_sc_hd__inv_1
* 16 um matches the channel's 50 MS/s track switch (about 100 ohm at 0.8 V)
XSP VINP PHI_D HP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XSN VINN PHI_D HN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XCP HP BP sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN HN BP sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* bottom-plate switch to the channel's own common-mode reference
XSB BP PHI CMREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
VCMREF CMREF_SRC VSS 0.45
RCMREF CMREF_SRC CMREF 20
.ends

* Clock driver, non-inverting
.subckt clock_driver IN OUT VDD VSS
X1 IN VSS VSS VDD VDD MID sky130_fd_sc_hd__inv_4
X2 MID VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_16
.ends

* Control buffer
.subckt logic_buffer IN OUT VDD VSS
X1 IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_4
.ends

* Clock driver for channels that only load the input, non-inverting
.subckt clock_driver_light IN OUT VDD VSS
X1 IN VSS VSS VDD VDD MID sky130_fd_sc_hd__inv_2
X2 MID VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_8
.ends
