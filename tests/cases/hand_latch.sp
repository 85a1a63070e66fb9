* Clk-Q and D-Q of a DICE latch at one point of each delay table, by its own measure lines
{header}
.include {netlist}

* 0.06 ns between 20 % and 80 % is a 100 ps ramp from 0 to 100 %
.param ramp=100p

* Both copies of CLK share one node, and CLKB, which gates nothing, is tied low.
vvdd vdd 0 {{vdd}}
vclk clk 0 pwl(0 0 2n 0 {{2n+ramp}} {{vdd}})
vopen open 0 pwl(0 0 1n 0 {{1n+ramp}} {{vdd}})
vd d 0 pwl(0 {start} 1n {start} {{1n+ramp}} {end})
vdopen dopen 0 pwl(0 {start} 3n {start} {{3n+ramp}} {end})

* xclosed takes D while closed and opens at 2 ns, xopen is open from 1 ns and takes D at 3 ns
xclosed d clk 0 clk 0 q vdd 0 {cell}
xopen dopen open 0 open 0 qopen vdd 0 {cell}
cload q 0 10f
cloadopen qopen 0 10f

* Set the start state on the storage nodes, as the characteriser does, because the floating stack
* nodes of a latch written just before switch it a few ps faster.
.ic v(xclosed.x1)={start} v(xclosed.x2)={end} v(xclosed.x3)={start} v(xclosed.x4)={end}
.ic v(xopen.x1)={start} v(xopen.x2)={end} v(xopen.x3)={start} v(xopen.x4)={end}

.tran 1p 5n
.meas tran before find v(q) at=1.9n
.meas tran clkq trig v(clk) val={{vdd/2}} rise=1 targ v(q) val={{vdd/2}} {direction}=1
.meas tran dq trig v(dopen) val={{vdd/2}} {direction}=1 targ v(qopen) val={{vdd/2}} {direction}=1
.meas tran after find v(q) at=5n
.end
