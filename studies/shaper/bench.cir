* shaper study: the cell with its controls, a step from an ideal CSA and the 2 pF load
.param vbase=0.8 vref=1.25 ibias=2u code=1 trim=3 vstep=25m tf=2u rise=1p
.param tau0v={vdd * (code - 2 * floor(code / 2))} tau1v={vdd * floor(code / 2)}
.param trim0v={vdd * (trim - 2 * floor(trim / 2))} trim1v={vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
.param trim2v={vdd * floor(trim / 4)}
.csparam vstep={vstep}
* The xhigh_po model has a second DC solution, with hundreds of volts across R_int, which
* ngspice's gmin stepping finds at code 3 (ss_hot and ff_hot); source stepping finds the real one.
.option gminsteps=0

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Vrst rst 0 0
Vtau0 tau0 0 {tau0v}
Vtau1 tau1 0 {tau1v}
Vtrim0 trim0 0 {trim0v}
Vtrim1 trim1 0 {trim1v}
Vtrim2 trim2 0 {trim2v}
Bstep step 0 V = {vbase} + (time > 1u ? {vstep} * (1 - exp(-(time - 1u) / {rise})) * exp(-(time - 1u) / {tf}) : 0)
Vin in step dc 0 ac 1
Cload out 0 2p
