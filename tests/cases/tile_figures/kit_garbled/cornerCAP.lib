* capacitor corners with a cap_carea that is no number
.LIB cap_typ
.param cap_carea = 1.5E-15*cap_scale
.param cap_cpara  = 1.0
.ENDL cap_typ
