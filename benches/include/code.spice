* gain code from dvdd-level pins, codea until tcode and codeb after it
.func bit(c, n) = floor(c / pow(2, n) + 1e-3) - 2 * floor(c / pow(2, n + 1) + 1e-3)
Vg0 g0s 0 pwl(0 {vdig * bit(codea, 0)} {tcode} {vdig * bit(codea, 0)} {tcode + 2n} {vdig * bit(codeb, 0)})
Vg1 g1s 0 pwl(0 {vdig * bit(codea, 1)} {tcode} {vdig * bit(codea, 1)} {tcode + 2n} {vdig * bit(codeb, 1)})
Vg2 g2s 0 pwl(0 {vdig * bit(codea, 2)} {tcode} {vdig * bit(codea, 2)} {tcode + 2n} {vdig * bit(codeb, 2)})
Vg3 g3s 0 pwl(0 {vdig * bit(codea, 3)} {tcode} {vdig * bit(codea, 3)} {tcode + 2n} {vdig * bit(codeb, 3)})
Vg4 g4s 0 pwl(0 {vdig * bit(codea, 4)} {tcode} {vdig * bit(codea, 4)} {tcode + 2n} {vdig * bit(codeb, 4)})
Vg5 g5s 0 pwl(0 {vdig * bit(codea, 5)} {tcode} {vdig * bit(codea, 5)} {tcode + 2n} {vdig * bit(codeb, 5)})
Rg0 g0s g0 100
Rg1 g1s g1 100
Rg2 g2s g2 100
Rg3 g3s g3 100
Rg4 g4s g4 100
Rg5 g5s g5 100
