* pd low, fast mode from a pin so that both modes can be swept
Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 {fastmode * vdig}
Rfast fasts fast 100

* the servo senses the outputs and the common-mode and feed loops are closed, as in pga
xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 vtop vtop feed feed pga_amp
