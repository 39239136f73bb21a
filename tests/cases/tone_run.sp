* tone
.param fcode=8 qcode=8
.param tstim=8u vamp=0.238 tmax=0.5n
.csparam tstim={tstim}
