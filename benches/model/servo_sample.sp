* sample @K@
rfast@K@ fast_drive fast@K@ 100
xls@K@ fast@K@ fsh@K@ fshb@K@ avdd dvdd 0 pga_ls
vcp@K@ cp@K@ 0 @COLLECTOR@
vcn@K@ cn@K@ 0 @COLLECTOR@
xservo@K@ scm scm cp@K@ cn@K@ fsh@K@ fshb@K@ pdh pdhb nb_srv pb_srv avdd 0 pga_servo
