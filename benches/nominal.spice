* Output-stage quiescent current that the replica loop is designed to hold
.param iout_nominal=7m
