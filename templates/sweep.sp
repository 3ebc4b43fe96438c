* @DEVICE@ W=@WIDTH@ um L=@LENGTH@ um at @TEMP@ C, Id-Vg and Id-Vd
@MODELS@
.temp @TEMP@

xdut d g 0 0 @DEVICE@ w=@W@ l=@L@
vd d 0 0
vg g 0 0

.control
set num_threads=1
set wr_singlescale
set appendwrite
set numdgt=12
@SWEEPS@
echo "serviceage deck done"
.endc
.end
