* agreement bench: the sized input device and sink in an ideal CSA loop, with an ideal CR-RC
.param idrain=155u isink=175u vfold=0.4 cd=10p qin=20f
.param cf=0.8p rf=2.5meg c2=3.8p r2=9.2k c3=0.8p rint=562.5k
.param tstep=0.4n tstop=2u vin=0.8 vsinkgate=1 gmsink=2m rt=1e8 fpole=10k
.csparam tstep={tstep} tstop={tstop} isink={isink} vsinkgate={vsinkgate} gmsink={gmsink}
.nodeset v(in)={vin} v(x)={vin}

Vdd vdd 0 {vdd}
Vss vss 0 0

* test charge and detector
Vstep src 0 dc 0 pwl(0 0 100n 0 {100n + tstep} {-qin / 1p}) ac 1
Cinj src in 1p
Cd in 0 {cd}

* first stage: M1 into the fold node, the sink out of it, and the branch current as an ideal
* source (into the node on a folded stage, out of it on a mirrored one)
Xdut in fold vdd vdd vss csa_input
Xsink sinkdrain sinkgate vss sink
Vsinksense fold sinkdrain 0
Ibranch vdd fold {isink - idrain}
Vgate sinkgate 0 {vsinkgate}

* ideal CSA: the fold node's net current through a small sense resistor into a transimpedance,
* fed back through Cf and Rf. Its one pole keeps the loop stable where M1's Cgd feeds the input
* forward to the fold node. A voltage-controlled source is used because the current-controlled
* one stalls the SG13G2 transient.
Vfold foldref 0 {vfold}
Rsense fold foldref 100 noisy=0
Ecsa xa 0 fold foldref {rt / 100}
Rpole xa xb 1k noisy=0
Cpole xb 0 {1 / (6.2832 * 1k * fpole)}
Ebuffer x 0 xb 0 1
Cf x in {cf}
Rf x in {rf}

* ideal CR-RC
Eshaperin w 0 x 0 1
C2 w m {c2}
R2 m g {r2}
Eshaper u 0 0 g 1e6
C3 u g {c3}
Rint u g {rint}
Eout out 0 u 0 1

.control
* the sink's gate, by Newton steps on its current
let gate = vsinkgate
repeat 8
  alter vgate dc = gate
  op
  let gate = gate + (isink - i(vsinksense)) / gmsink
end
alter vgate dc = gate
op
let isink_ua = i(vsinksense) * 1e6
let ifold_ua = i(vfold) * 1e6
print isink_ua ifold_ua
tran $&tstep $&tstop 0 $&tstep
linearize v(out)
wrdata pulse.txt v(out)
noise v(out) Vstep dec 100 1k 100meg
print onoise_total
.endc
.end
