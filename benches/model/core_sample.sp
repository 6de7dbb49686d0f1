* sample @K@
rsp@K@ icm inp@K@ 50
rsn@K@ icm inn@K@ 50
itail@K@ tail@K@ 0 @TAIL@
xcore@K@ inp@K@ inn@K@ outp@K@ outn@K@ cp@K@ cn@K@ vtop@K@ tail@K@ nb_buf nb_buf fg@K@ feed@K@ feed@K@ pdhb vtop@K@ avdd 0 pga_core
cadcp@K@ outp@K@ 0 1p
cadcn@K@ outn@K@ 0 1p
