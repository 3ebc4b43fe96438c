Deliberate test bugs live here as patches that a fault entry of signoff/serviceage.toml applies
to a copy of the project. flip_pmos_shift.patch flips the sign of every pfet's shift in the
aged-netlist writer, which the derate-sense check must catch. double_shift.patch applies every
shift twice, which the derate-sense check lets through and the derate-magnitude check must
catch.
