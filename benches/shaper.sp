* shaper bench: pulse gain and FWHM of a 25 mV step decaying with tf, and the shaper's own noise in charge
.param vstep=25m tf=2u cf=0.8p vbase=0.8 vref=1.25 ibias=2u code=1 trim=3
.param tau0v={vdd * (code - 2 * floor(code / 2))} tau1v={vdd * floor(code / 2)}
.param trim0v={vdd * (trim - 2 * floor(trim / 2))} trim1v={vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
.param trim2v={vdd * floor(trim / 4)}
.csparam vstep={vstep}
.csparam cf={cf}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Vrst rst 0 0
Vtau0 tau0 0 {tau0v}
Vtau1 tau1 0 {tau1v}
Vtrim0 trim0 0 {trim0v}
Vtrim1 trim1 0 {trim1v}
Vtrim2 trim2 0 {trim2v}

* what an ideal CSA of Cf makes of a charge: a step that decays with Rf Cf, from 1 us
Bstep step 0 V = {vbase} + (time > 1u ? {vstep} * exp(-(time - 1u) / {tf}) : 0)
Vin in step dc 0 ac 1
Xdut in out vref ibias rst tau0 tau1 trim0 trim1 trim2 vdd vss shaper
Cload out 0 2p

* the pulse falls from the baseline; gain is its peak over the step
* KLU with its default pivot tolerance fails the first time step of the extracted shaper at a vdd
* node, where Sparse runs from the same operating point; at 0.5 both give the same figures.
* ngspice's .noise does not run with KLU, so it takes Sparse.
.control
option pivrel=0.5
tran 1n 4u 0 1n
meas tran base find v(out) at=0.99u
let drop = base - v(out)
meas tran peak max drop from=1u to=4u
let half = peak / 2
meas tran lead when drop=half rise=1
meas tran trail when drop=half fall=1
let gain = peak / vstep
let fwhm_ns = (trail - lead) * 1e9
print gain fwhm_ns
set gain_value = $&gain
option sparse pivrel=1e-3
noise v(out) vin dec 20 1k 100meg
let enc_e = onoise_total / ($gain_value * 1.602176634e-19 / cf)
print enc_e
.endc
.end
