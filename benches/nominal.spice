* nominal output-stage quiescent current, both halves
.param iout_nominal=12m
