* model library with a nominal and a mismatch section, for the model's header rewrite
.LIB mos_tt
.param mm_ok=0
.ENDL mos_tt

.LIB mos_tt_mismatch
.param mm_ok=1
.ENDL mos_tt_mismatch

.LIB dio_tt
.ENDL dio_tt
