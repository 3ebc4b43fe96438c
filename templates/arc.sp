* @CELL@ at @CORNER@, @VDD@ V, @TEMP@ C
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
@SUPPLIES@
@SOURCES@
cload @OUTPUT@ 0 1f

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=@TRTOL@ abstol=1.8e-09

.control
set num_threads=1
save @SAVES@
@POINTS@
echo "serviceage deck done"
.endc
.end
