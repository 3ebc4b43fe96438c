* @CELL@ at @CORNER@: @TABLE@ of the disable arc, Z held at @HOLD@ V by an ideal source
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
@SUPPLIES@
@SOURCES@
cload @OUTPUT@ 0 1f
vzhold @OUTPUT@ 0 @HOLD@

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

.control
set num_threads=1
save @SAVES@
@POINTS@
echo "serviceage deck done"
.endc
.end
