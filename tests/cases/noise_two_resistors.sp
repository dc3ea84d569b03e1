* noise summary case: two resistors of the csa in the afe's hierarchy, 10k and 20k onto 1 pF
.subckt csa a b vss
Rfilterp a b 10k
Rdeg3 b vss 20k
.ends
.subckt afe in out vss
Xcsa in out vss csa
.ends
Vin in 0 dc 0 ac 1
Xdut in out 0 afe
Cl out 0 1p
.control
noise v(out) vin dec 10 1k 10meg 1
print onoise_total
setplot noise2
print all > totals.txt
.endc
.end
