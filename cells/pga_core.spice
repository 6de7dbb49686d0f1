.subckt pga_core inp inn outp outn cp cn vtop tail nb_buf pdh pdhb vload avdd vss
xgain inp inn cp cn vload tail vss pga_gain
xbuf cp cn outp outn vtop nb_buf pdh pdhb avdd vss pga_buf
.ends pga_core
