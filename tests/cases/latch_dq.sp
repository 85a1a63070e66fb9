* D-Q and Clk-Q of sg13g2_dlhq_1 by its own measure lines
{header}
.include {latch}
.include {load}

* GATE high from 0.1 to 1.1 ns and from 2.1 to 3.1 ns, each ramp 100 ps from 0 to 100 %
.param ramp=100p
vvdd vdd 0 {{vdd}}
vgate gate 0 pwl(0 0 0.05n 0 {{0.05n+ramp}} {{vdd}} 1.05n {{vdd}} {{1.05n+ramp}} 0
+ 2.05n 0 {{2.05n+ramp}} {{vdd}} 3.05n {{vdd}} {{3.05n+ramp}} 0)

* one D edge, centred {offset} ps before the closing edge at 3.1 ns
vd d 0 pwl(0 {start} {{3.1n-{offset}p-ramp/2}} {start} {{3.1n-{offset}p+ramp/2}} {end})
xlatch q d gate vdd 0 sg13g2_dlhq_1
{loads}

.tran 1p 4.2n
.meas tran before find v(q) at=2.05n
.meas tran dq trig v(d) val={{vdd/2}} td=2.1n cross=1 targ v(q) val={{vdd/2}} td=2.1n cross=1
.meas tran opened trig v(gate) val={{vdd/2}} td=2n rise=1 targ v(q) val={{vdd/2}} td=2n cross=1
.meas tran after find v(q) at=4.05n
.end
