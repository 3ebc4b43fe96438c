* @CELL@ at @CORNER@: disable of Z from @FROM@ against a pull, and the drift of Z alone
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
@SUPPLIES@
@SOURCES@
cload @OUTPUT@ 0 @LOAD@
rpull @OUTPUT@ zrail @TRIAL_OHMS@
vzrail zrail 0 @RAIL@
vzset zset 0 pwl(0 0 1 0)
vzctl zctl 0 pwl(0 0 1 0)
szset @OUTPUT@ zset zctl 0 serviceage_pull
.model serviceage_pull sw vt=0.5 vh=0.1 ron=1 roff=1e12

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

.control
set num_threads=1
save @SAVES@
@POINTS@
echo "serviceage deck done"
.endc
.end
