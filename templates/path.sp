* path @PATH@ at @CORNER@, @VDD@ V, @TEMP@ C
@MODELS@
.option seed=1
.temp @TEMP@
@NETLISTS@

@SUPPLIES@
@SOURCES@

* CELLS
@INSTANCES@

* WIRES
@WIRES@

cload @OUTPUT@ 0 @LOAD@

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

.control
set num_threads=1
save @SAVES@
@RUNS@
echo "serviceage deck done"
.endc
.end
