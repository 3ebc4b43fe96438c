* @CELL@ at @VDD@ V, @TEMP@ C: operating point with every input at @LEVEL@
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
@SUPPLIES@
@SOURCES@

.control
set num_threads=1
op
@PRINTS@
echo "serviceage deck done"
.endc
.end
