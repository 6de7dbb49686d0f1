.subckt pga_gain inp inn cp cn vload tail vss

* input pair, cp side
xqp1 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp2 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp3 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp4 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp5 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp6 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp7 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqp8 cp inn tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw

* input pair, cn side
xqn1 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn2 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn3 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn4 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn5 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn6 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn7 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw
xqn8 cn inp tail vss npn13G2 Nx=1 ; unit device, each its own mismatch draw

* loads
xrp1 vload loadp vss rppd w=2u l=4.65u b=0 ; half of 1.27 kohm, 0.33 V at 260 uA
xrp2 loadp cp vss rppd w=2u l=4.65u b=0 ; half of 1.27 kohm, 0.33 V at 260 uA
xrn1 vload loadn vss rppd w=2u l=4.65u b=0 ; half of 1.27 kohm, 0.33 V at 260 uA
xrn2 loadn cn vss rppd w=2u l=4.65u b=0 ; half of 1.27 kohm, 0.33 V at 260 uA

.ends pga_gain
