.subckt pga_core inp inn outp outn cp cn vtop tail nb_buf nb_fol fg feed_drain feed pdhb vload avdd vss
xgain inp inn cp cn vload tail vss pga_gain
xbuf cp cn outp outn vtop feed_drain feed nb_buf nb_fol fg pdhb avdd vss pga_buf
.ends pga_core
