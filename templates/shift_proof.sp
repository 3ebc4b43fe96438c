* shift proof of @DEVICE@ W=@W@ um L=@L@ um at @TEMP@ C
@MODELS@
.include @WRAPPERS@
.temp @TEMP@

vg g 0 0
@INSTANCES@

.control
set num_threads=1
set wr_singlescale
set appendwrite
set numdgt=12
@SWEEPS@
echo "serviceage deck done"
.endc
.end
