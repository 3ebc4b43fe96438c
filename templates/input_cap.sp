* @CELL@ pin @PIN@ at @CORNER@: charge drawn over a full swing of the pin
@MODELS@
* gear and tight truncation and charge tolerances keep the edge's charge while the settled
* run's steps grow long
.option seed=1 method=gear trtol=0.15 chgtol=1e-18
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
@SUPPLIES@
@SOURCES@
cload @OUTPUT@ 0 @LOAD@

.control
set num_threads=1
@POINTS@
echo "serviceage deck done"
.endc
.end
