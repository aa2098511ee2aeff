# Long, narrow nfet_01v8 stops the simulation at ss

While the wake kick was sized, a current source of nfet_01v8 at W = 0.42 um and L = 20 um stopped
ngspice at the ss corner with the BSIM4 error "Pclm is not positive" (schematic, 2026-12-25). The kit's
model bins give that size no valid output-resistance parameter at ss.

Fix: the kick's raw current sources are 0.42/4 (MKR, MKX, MKL, with several devices in parallel where
more current is needed) and the slow drain of the one-shot is 0.42/8 (MON), both of which simulate at
every corner of the crossings run.
