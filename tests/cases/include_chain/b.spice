* values of the rc stage
.param r_stage=1k
.param c_stage=0.1p
