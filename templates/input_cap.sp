* @CELL@ pin @PIN@ at @CORNER@: small-signal input capacitance over the swing
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

xdut @PORTS@ @CELL@
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
@SOURCES@
cload @OUTPUT@ 0 @LOAD@

.control
set num_threads=1
@POINTS@
echo "serviceage deck done"
.endc
.end
