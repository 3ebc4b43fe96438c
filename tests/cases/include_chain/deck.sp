* include chain: deck, a.spice, b.spice
.include a.spice

vin in 0 pwl(0 0 10p 0 110p 1.8 1 1.8)
xrc in out rc

.control
tran 1p 2n
meas tran m0_0_0_d trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo "serviceage deck done"
.endc
.end
