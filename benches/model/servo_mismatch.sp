model block: offset servo with mismatch, one draw per instance, its offset and the step at the switch to normal mode
.include @HEADER@
.include @NETLIST@
.option seed=@SEED@
.option method=gear reltol=1e-4

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}
vnbsrv nb_srv 0 @NB_SRV@
vpbsrv pb_srv 0 @PB_SRV@
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}
vscm scm 0 @OUTPUT@

* fast mode from dvdd logic through a level shifter per instance, cleared at @SWITCH@
vfast fast_drive 0 pwl(0 {vdig} @SWITCH@ {vdig} @SWITCH_END@ 0)

@SAMPLES@

.control
set wr_singlescale
set wr_vecnames
option klu
save @SAVES@
tran 0.5n @STOP@
@RECORDS@
wrdata servo_step.dat @COLUMNS@
.endc
.end
