* sg13g2 first stage: white noise of M1 alone, topology A and topology B at tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vsup=1.2
.nodeset v(alone_g)=0.745 v(alone_gbias)=0.745
.nodeset v(a_g)=0.745 v(a_gbias)=0.745 v(a_d)=0.58 v(a_pg)=0.51 v(a_pbias)=0.51
.nodeset v(b_g)=0.745 v(b_gbias)=0.745 v(b_d)=0.57 v(b_ng)=0.635 v(b_nbias)=0.635 v(b_pg)=0.51 v(b_pbias)=0.51

vdd vdd 0 {vsup}

* Every M1 is held at 150 uA by a servo on its gate behind 1 MH, and every load or sink gate
* is servoed the same way and AC-grounded by 1 F, so bias-line noise is left out.

* M1 alone, drain into a stiff node
vin_alone alone_in 0 dc 0 ac 1
cin_alone alone_in alone_g 1
lg_alone alone_g alone_gbias 1e6
bg_alone alone_gbias 0 v = 0.745 + 1e6*(i(vs_alone) - 150u)
vs_alone vdd alone_s 0
xm1_alone alone_d alone_g alone_s vdd sg13_lv_pmos w=150u l=0.5u ng=20
vd_alone alone_d 0 0.55
hout_alone alone_out 0 vd_alone 1k

* topology A, 7.5:1 mirror into a 20 uA branch with a pmos load
vin_a a_in 0 dc 0 ac 1
cin_a a_in a_g 1
lg_a a_g a_gbias 1e6
bg_a a_gbias 0 v = 0.745 + 1e6*(i(vs_a) - 150u)
vs_a vdd a_s 0
xm1_a a_d a_g a_s vdd sg13_lv_pmos w=150u l=0.5u ng=20
xmd_a a_d a_d 0 0 sg13_lv_nmos w=15u l=2u ng=15
xmo_a a_out a_d 0 0 sg13_lv_nmos w=2u l=2u ng=2
vsl_a vdd a_sl 0
xml_a a_out a_pg a_sl vdd sg13_lv_pmos w=8u l=2u ng=2
lpg_a a_pg a_pbias 1e6
cpg_a a_pg 0 1
bpg_a a_pbias 0 v = 0.51 + 1e6*(i(vsl_a) - 20u)
lout_a a_out a_hold 1e6
vhold_a a_hold 0 {vsup/2}

* topology B, 130 uA into a degenerated sink and 20 uA into a 1:1 mirror
vin_b b_in 0 dc 0 ac 1
cin_b b_in b_g 1
lg_b b_g b_gbias 1e6
bg_b b_gbias 0 v = 0.745 + 1e6*(i(vs_b) - 150u)
vs_b vdd b_s 0
xm1_b b_d b_g b_s vdd sg13_lv_pmos w=150u l=0.5u ng=20
xms_b b_d b_ng b_ns 0 sg13_lv_nmos w=36u l=2u ng=6
vss_b b_ns b_nr 0
xrs_b b_nr 0 0 rppd w=2u l=11.4u
lbn_b b_ng b_nbias 1e6
cbn_b b_ng 0 1
bn_b b_nbias 0 v = 0.635 - 1e6*(i(vss_b) - 130u)
xmd_b b_d b_d 0 0 sg13_lv_nmos w=2u l=2u ng=2
xmo_b b_out b_d 0 0 sg13_lv_nmos w=2u l=2u ng=2
vsl_b vdd b_sl 0
xml_b b_out b_pg b_sl vdd sg13_lv_pmos w=8u l=2u ng=2
lpg_b b_pg b_pbias 1e6
cpg_b b_pg 0 1
bpg_b b_pbias 0 v = 0.51 + 1e6*(i(vsl_b) - 20u)
lout_b b_out b_hold 1e6
vhold_b b_hold 0 {vsup/2}

.control
set num_threads=1
op

* PSP names both of its flicker sources "flicker", so they cannot be subtracted by name.
* Its flicker is pure 1/f, and the white part is solved from the densities at 1 and 10 MHz.
noise v(alone_out) vin_alone lin 1 1meg 1meg
set alone_1meg = $&inoise_spectrum
noise v(alone_out) vin_alone lin 1 10meg 10meg
set alone_10meg = $&inoise_spectrum

noise v(a_out) vin_a lin 1 1meg 1meg
set a_1meg = $&inoise_spectrum
noise v(a_out) vin_a lin 1 10meg 10meg
set a_10meg = $&inoise_spectrum

noise v(b_out) vin_b lin 1 1meg 1meg
set b_1meg = $&inoise_spectrum
noise v(b_out) vin_b lin 1 10meg 10meg
set b_10meg = $&inoise_spectrum

let white_alone = (10*$alone_10meg^2 - $alone_1meg^2) / 9
let white_a = (10*$a_10meg^2 - $a_1meg^2) / 9
let white_b = (10*$b_10meg^2 - $b_1meg^2) / 9
let m1_white_nv = sqrt(white_alone) * 1e9
let a_white_nv = sqrt(white_a) * 1e9
let b_white_nv = sqrt(white_b) * 1e9
let ratio_a = white_a / white_alone
let ratio_b = white_b / white_alone
print m1_white_nv a_white_nv b_white_nv ratio_a ratio_b
.endc
.end
