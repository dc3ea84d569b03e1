* CSA core loop gain and operating point; run.sh adds the models, core.cir, the reset option and
* the parameters vdd, cd, vcn and ifol
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vbn vbp vbf vdd vss bias ifol={ifol}
* the PMOS cascode's gate from a replica diode, which follows the devices' Vsg over the corners
Xreplica vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Ireplica vcp 0 1.37u
Vcn vcn 0 {vcn}
Xc in y hiz fold vdd vss vbn vbp vcp vcn vbf core
Cd in 0 {cd}
Cinj in 0 1p
Cf x in 0.8p
Rf x in 2.5meg
* the loop is broken between the follower's output y and the feedback network x
Vinj y x dc 0 ac 0
Iinj 0 x dc 0 ac 0
