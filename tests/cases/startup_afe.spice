* a small afe for the start-up study's node list
.subckt csa in out vdd vss ibias_csa
R1 in out 1meg
M1 out ibias_csa vss vss nfet W=1 L=1
.ends csa
.subckt bias pd ibias_csa vref vdd vss
XMR1_0 ra rb vss vss sky130_fd_pr__nfet_01v8 W=10 L=2
XMR2_0 pb ra rb vss sky130_fd_pr__nfet_01v8 W=2
+ L=1
XRref rb vss vss sky130_fd_pr__res_xhigh_po_0p35 L=15.44
XMP2_0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4
XMSoff_0 su rb vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
XMSkick_0 vdd su ra vss sky130_fd_pr__nfet_01v8 W=4 L=0.5
XSpdsu su pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPcsa_0 ibias_csa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4
Cvref vref vss 1p
.ends bias
.subckt afe in out pd vdd vss
Xcsa in out vdd vss ibias_csa csa
Xbias pd ibias_csa vref vdd vss bias
.ends afe
