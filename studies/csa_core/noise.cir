* ideal CR-RC after csa_out for the noise of the core, with the sizing record's td and ti; the
* shaper's resistors are noiseless, and the bias lines are filtered by ideal capacitors, so that
* the figure holds the core's own noise and Rf's
Eshaperin w 0 x 0 1
C2 w m 3.8p
R2 m g 9211 noisy=0
Eshaper u 0 0 g 1e6
C3 u g 0.8p
Rint u g 562.5k noisy=0
Eout out 0 u 0 1
Cbn vbn 0 1n
Cbp vbp 0 1n
Cbf vbf 0 1n
Vstep step 0 dc 0 pwl(0 0 1u 0 1.0004u -20m) ac 1
Cq step in 1p
