* charge of qin through 1 pF at 1 us, in amplification
Vstep step 0 dc 0 pwl(0 0 1u 0 1.0004u {-qin / 1p})
Cq step in 1p
