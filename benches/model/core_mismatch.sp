model block: raw output offset of the gain core, one mismatch draw per instance, code 63 tail current
.include @HEADER@
.include @NETLIST@
.option seed=@SEED@

vavdd avdd 0 {vdd}
vnbbuf nb_buf 0 @NB_BUF@
vpdhb pdhb 0 {vdd}
vicm icm 0 1.15

@SAMPLES@

.control
option klu
op
@RECORDS@
.endc
.end
