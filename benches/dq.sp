* D-Q bench of a flip-flop or latch beside its kit cell

* search parameters, set for each run, and closing=1 for a latch, which samples half a period
* after the edge that opens it
.param offset_dut=800p offset_ref=800p
.param hold_dut=2n hold_ref=2n
.param rise_dut=1 rise_ref=1
.param closing=0

* timing, with a first edge that sets Q to its old value one period before the measured edge
.param slew=100p period=2n first=100p edge={first+period} at={edge+closing*period/2} settle=950p

* supply
vvdd vdd 0 {vdd}

* clock and its ideal complement
vclk clk 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
vclkb clkb 0 pulse({vdd} 0 {first-slew/2} {slew} {slew} {period/2-slew} {period})

* data, new value at the offset before the sampling edge and old value again at the hold time after it
vd_dut d_dut 0 pwl(0 {vdd*(1-rise_dut)}
+ {at-offset_dut-slew/2} {vdd*(1-rise_dut)} {at-offset_dut+slew/2} {vdd*rise_dut}
+ {at+hold_dut-slew/2} {vdd*rise_dut} {at+hold_dut+slew/2} {vdd*(1-rise_dut)})
vd_ref d_ref 0 pwl(0 {vdd*(1-rise_ref)}
+ {at-offset_ref-slew/2} {vdd*(1-rise_ref)} {at-offset_ref+slew/2} {vdd*rise_ref}
+ {at+hold_ref-slew/2} {vdd*rise_ref} {at+hold_ref+slew/2} {vdd*(1-rise_ref)})

* the cell in the dut slot and its kit cell in the ref slot, written by belas.bench.dq
.include cells.sp

* fourteen inverters on each Q
xload_dut1 y_dut1 q_dut vdd 0 sg13g2_inv_1
xload_dut2 y_dut2 q_dut vdd 0 sg13g2_inv_1
xload_dut3 y_dut3 q_dut vdd 0 sg13g2_inv_1
xload_dut4 y_dut4 q_dut vdd 0 sg13g2_inv_1
xload_dut5 y_dut5 q_dut vdd 0 sg13g2_inv_1
xload_dut6 y_dut6 q_dut vdd 0 sg13g2_inv_1
xload_dut7 y_dut7 q_dut vdd 0 sg13g2_inv_1
xload_dut8 y_dut8 q_dut vdd 0 sg13g2_inv_1
xload_dut9 y_dut9 q_dut vdd 0 sg13g2_inv_1
xload_dut10 y_dut10 q_dut vdd 0 sg13g2_inv_1
xload_dut11 y_dut11 q_dut vdd 0 sg13g2_inv_1
xload_dut12 y_dut12 q_dut vdd 0 sg13g2_inv_1
xload_dut13 y_dut13 q_dut vdd 0 sg13g2_inv_1
xload_dut14 y_dut14 q_dut vdd 0 sg13g2_inv_1
xload_ref1 y_ref1 q_ref vdd 0 sg13g2_inv_1
xload_ref2 y_ref2 q_ref vdd 0 sg13g2_inv_1
xload_ref3 y_ref3 q_ref vdd 0 sg13g2_inv_1
xload_ref4 y_ref4 q_ref vdd 0 sg13g2_inv_1
xload_ref5 y_ref5 q_ref vdd 0 sg13g2_inv_1
xload_ref6 y_ref6 q_ref vdd 0 sg13g2_inv_1
xload_ref7 y_ref7 q_ref vdd 0 sg13g2_inv_1
xload_ref8 y_ref8 q_ref vdd 0 sg13g2_inv_1
xload_ref9 y_ref9 q_ref vdd 0 sg13g2_inv_1
xload_ref10 y_ref10 q_ref vdd 0 sg13g2_inv_1
xload_ref11 y_ref11 q_ref vdd 0 sg13g2_inv_1
xload_ref12 y_ref12 q_ref vdd 0 sg13g2_inv_1
xload_ref13 y_ref13 q_ref vdd 0 sg13g2_inv_1
xload_ref14 y_ref14 q_ref vdd 0 sg13g2_inv_1

* FO4 chain of five stages, every output loaded by four inverters
vfo4 f1 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
xfo4_1 f2 f1 vdd 0 sg13g2_inv_1
xfo4_2 f3 f2 vdd 0 sg13g2_inv_1
xfo4_3 f4 f3 vdd 0 sg13g2_inv_1
xfo4_4 f5 f4 vdd 0 sg13g2_inv_1
xfo4_5 f6 f5 vdd 0 sg13g2_inv_1
xfo4_2a g2a f2 vdd 0 sg13g2_inv_1
xfo4_2b g2b f2 vdd 0 sg13g2_inv_1
xfo4_2c g2c f2 vdd 0 sg13g2_inv_1
xfo4_3a g3a f3 vdd 0 sg13g2_inv_1
xfo4_3b g3b f3 vdd 0 sg13g2_inv_1
xfo4_3c g3c f3 vdd 0 sg13g2_inv_1
xfo4_4a g4a f4 vdd 0 sg13g2_inv_1
xfo4_4b g4b f4 vdd 0 sg13g2_inv_1
xfo4_4c g4c f4 vdd 0 sg13g2_inv_1
xfo4_5a g5a f5 vdd 0 sg13g2_inv_1
xfo4_5b g5b f5 vdd 0 sg13g2_inv_1
xfo4_5c g5c f5 vdd 0 sg13g2_inv_1
xfo4_6a g6a f6 vdd 0 sg13g2_inv_1
xfo4_6b g6b f6 vdd 0 sg13g2_inv_1
xfo4_6c g6c f6 vdd 0 sg13g2_inv_1
xfo4_6d g6d f6 vdd 0 sg13g2_inv_1

* Keep the step at 10 ps, which holds Clk-Q around the least D-Q within about 0.5 ps of a run at
* 2 ps. At 20 ps it is off by 1 to 5 ps, more than the searches resolve.
.tran 10p {at+settle+50p}

* Clk-Q of the sampling edge, and of the opening edge with D set early, whichever way Q moves
.meas tran clkq_dut trig v(clk) val={vdd/2} td={at-period/4} cross=1
+ targ v(q_dut) val={vdd/2} td={at-period/4} cross=1
.meas tran clkq_ref trig v(clk) val={vdd/2} td={at-period/4} cross=1
+ targ v(q_ref) val={vdd/2} td={at-period/4} cross=1
.meas tran openq_dut trig v(clk) val={vdd/2} td={edge-period/4} cross=1
+ targ v(q_dut) val={vdd/2} td={edge-period/4} cross=1
.meas tran openq_ref trig v(clk) val={vdd/2} td={edge-period/4} cross=1
+ targ v(q_ref) val={vdd/2} td={edge-period/4} cross=1

* Q as the opening edge starts, and where it has settled after the sampling edge
.meas tran before_dut find v(q_dut) at={edge-slew/2}
.meas tran before_ref find v(q_ref) at={edge-slew/2}
.meas tran after_dut find v(q_dut) at={at+settle}
.meas tran after_ref find v(q_ref) at={at+settle}

* FO4 at the middle stage
.meas tran fo4_fall trig v(f3) val={vdd/2} rise=1 targ v(f4) val={vdd/2} fall=1
.meas tran fo4_rise trig v(f3) val={vdd/2} fall=1 targ v(f4) val={vdd/2} rise=1
.meas tran fo4 param='(fo4_fall+fo4_rise)/2'

.end
