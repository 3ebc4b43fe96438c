* ring of @STAGES@ @CELL@ at @CORNER@, @VDD@ V, @TEMP@ C, @NOTE@
@MODELS@
.option seed=1
.temp @TEMP@
.include @NETLIST@

@SUPPLIES@

* STAGES
@INSTANCES@

* WIRES
@WIRES@

* START
.ic @START@

.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

.control
set num_threads=1
save v(@NODE@)
tran @STEP@ @STOP@ 0 @STEP@
meas tran rise_first when v(@NODE@)=@HALF@ rise=@FIRST@
meas tran rise_last when v(@NODE@)=@HALF@ rise=@LAST@
echo "serviceage deck done"
.endc
.end
