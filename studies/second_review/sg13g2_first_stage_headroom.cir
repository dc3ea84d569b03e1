* sg13g2 first stage: saturation margins of topology B at ss, 1.08 V, 85 C and -40 C
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vsup=1.08
.nodeset v(g)=0.745 v(gbias)=0.745 v(d)=0.6 v(ng)=0.635 v(nbias)=0.635 v(pg)=0.51 v(pbias)=0.51

vdd vdd 0 {vsup}

* M1 at 150 uA
lg g gbias 1e6
bg gbias 0 v = 0.745 + 1e6*(i(vs1) - 150u)
vs1 vdd s1 0
xm1 d g s1 vdd sg13_lv_pmos w=150u l=0.5u ng=20

* degenerated sink at 130 uA
xms d ng ns 0 sg13_lv_nmos w=36u l=2u ng=6
vss ns nr 0
xrs nr 0 0 rppd w=2u l=11.4u
lbn ng nbias 1e6
bn nbias 0 v = 0.635 - 1e6*(i(vss) - 130u)

* 1:1 mirror and pmos load at 20 uA
xmd d d 0 0 sg13_lv_nmos w=2u l=2u ng=2
xmo out d 0 0 sg13_lv_nmos w=2u l=2u ng=2
vsl vdd sl 0
xml out pg sl vdd sg13_lv_pmos w=8u l=2u ng=2
lpg pg pbias 1e6
bpg pbias 0 v = 0.51 + 1e6*(i(vsl) - 20u)
lout out hold 1e6
vhold hold 0 {vsup/2}

.control
set num_threads=1

* margin is the PSP vsat output, Vds minus vdss
option temp=85
op
let m1_margin_85c = @n.xm1.nsg13_lv_pmos[vsat]
let sink_margin_85c = @n.xms.nsg13_lv_nmos[vsat]
print m1_margin_85c sink_margin_85c

option temp=-40
op
let m1_margin_minus40c = @n.xm1.nsg13_lv_pmos[vsat]
let sink_margin_minus40c = @n.xms.nsg13_lv_nmos[vsat]
print m1_margin_minus40c sink_margin_minus40c
.endc
.end
