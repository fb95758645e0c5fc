* Bench-side models of the ADC channel, clock drivers and control buffers

* Bootstrapped input switch of one side. CB is charged to VDD while PHI_BD is high and then
* lifted onto the gate. Its bottom plate is lifted by a follower of the input rather than by the
* input itself, because the input's common mode is held only through megohms and the boost
* charge of four channels would drag it by volts. M2 and M3 have their wells on the boosted plate.
.subckt boot_switch IN OUT PHI_BD VDD VSS
XMF VDD IN VF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XRF VF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=110
XCB BT BB sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
XM1 BB PHI_BD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XM2 BT G VDD BT sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XM3 G PHI_BD BT BT sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XM4 BB G VF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XM5 G PHI_BD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
* 32 um keeps the track time constant near 50 ps with about 0.8 V of gate drive
XMS IN G OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends

* One channel's sampling network, bottom-plate sampled as a SAR channel is: the bottom-plate switch
* opens on PHI's fall and sets the sampling instant, and the input switches open about 0.1 ns later,
* so their charge reaches the input after the sample.
.subckt channel_load VINP VINN PHI VDD VSS
X1 PHI VSS VSS VDD VDD PHI_B sky130_fd_sc_hd__inv_1
X2 PHI_B VSS VSS VDD VDD PHI_D sky130_fd_sc_hd__inv_1
X3 PHI_D VSS VSS VDD VDD PHI_BD sky130_fd_sc_hd__inv_1
XBP VINP HP PHI_BD VDD VSS boot_switch
XBN VINN HN PHI_BD VDD VSS boot_switch
XCP HP BP sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCN HN BP sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
* bottom-plate switch to the channel's own common-mode reference
XSB BP PHI CMREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
VCMREF CMREF_SRC VSS 0.45
RCMREF CMREF_SRC CMREF 20
* The plates hold a sample at the input's level from the start: without a DC path the operating
* point leaves them at 0 V, and the first track drags the input common mode down by about 90 mV,
* which then takes the input network's 20 us time constant to recover.
RHP HP VINP 1G
RHN HN VINN 1G
RBP BP CMREF 1G
.ends

* Inverter of one multi-finger pair, standing in for a kit inverter of the same widths
.subckt clock_inverter IN OUT VDD VSS wp=16 wn=10.4 fingers=16
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={fingers}
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={fingers}
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
.ends

* Clock driver, non-inverting, the widths of inv_4 and inv_16
.subckt clock_driver IN OUT VDD VSS
X1 IN MID VDD VSS clock_inverter wp=4 wn=2.6 fingers=4
X2 MID OUT VDD VSS clock_inverter wp=16 wn=10.4 fingers=16
.ends

* Control buffer
.subckt logic_buffer IN OUT VDD VSS
X1 IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_4
.ends

* Clock driver for channels that only load the input, the widths of inv_2 and inv_8
.subckt clock_driver_light IN OUT VDD VSS
X1 IN MID VDD VSS clock_inverter wp=2 wn=1.3 fingers=2
X2 MID OUT VDD VSS clock_inverter wp=8 wn=5.2 fingers=8
.ends
