* @CELL@ at @CORNER@: the enable arc after each history of the disabled cell
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
@SUPPLIES@
@SOURCES@
cload @OUTPUT@ 0 1f

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

.control
set num_threads=1
save @SAVES@
@POINTS@
echo "serviceage deck done"
.endc
.end
