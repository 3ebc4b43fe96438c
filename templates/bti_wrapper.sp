.subckt sa_bti_@FLAVOUR@ d g s b w=1 l=0.15 dvt=0
Vbti g gi dc {@SIGN@dvt}
X1 d gi s b sky130_fd_pr__@FLAVOUR@ w={w} l={l}
.ends
