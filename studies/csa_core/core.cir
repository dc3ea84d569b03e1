* CSA core at the sized point, sky130: folded cascode, lvt follower, reset options
* M1 300/0.7 um at 155 uA, sink 640/2 um over 3.14 kOhm, fold branch and follower at 20 uA

.subckt core in out hiz fold vdd vss vbn vbp vcp vcn vbf chiz=2p
Xm1 in fold vdd vdd vss csa_input
* sink: 128 fingers of 5/2 um over a high_po degeneration of 3.14 kOhm
Xsink fold vbn ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=128
Xrdeg ns vss vss sky130_fd_pr__res_high_po w=1.41 l=12.42
* NMOS cascode of the fold branch
Xcas hiz vcn fold vss sky130_fd_pr__nfet_01v8 w=7 l=0.5
* PMOS load 110/4 um and its cascode 75/1 um
Xload pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 m=22
Xpcas hiz vcp pc vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=15
* lvt follower 20/0.5 um and its 20 uA sink
Xfol vdd hiz out vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4
Xfsink out vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
Chiz hiz vss {chiz}
.ends core

* bias: replicas with ideal currents, the cascode gates as sources
.subckt bias vbn vbp vbf vdd vss ifol=10u
Xrep vbn vbn nsr vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2
Xrrep nsr vss vss sky130_fd_pr__res_high_po w=1.41 l=870.9
Ibn vdd vbn {175u / 64}
Xprep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4
Ibp vbp vss {20u / 22}
Xfrep vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
Ibf vdd vbf {ifol}
.ends bias
