.subckt sa_bti_@FLAVOUR@ d g s b @DEFAULTS@ dvt=0
Vbti g gi dc {@SIGN@dvt}
X1 d gi s b @DEVICE@ @PASSED@
.ends
