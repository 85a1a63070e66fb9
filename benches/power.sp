* Power bench of a flip-flop or latch beside its kit cell

* run length in clock cycles, set for each pattern
.param cycles=6

* timing
.param slew=100p period=2n first=100p

* one supply for each cell and one for the loads, so that each cell's draw stands alone
vvdd_dut vdd_dut 0 {vdd}
vvdd_ref vdd_ref 0 {vdd}
vvdd_load vdd_load 0 {vdd}

* clock and its ideal complement, and the clock of the kit cell from a source of its own
vclk clk 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
vclkb clkb 0 pulse({vdd} 0 {first-slew/2} {slew} {slew} {period/2-slew} {period})
vclk_ref clk_ref 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})

* data sources vd_dut and vd_ref, written by belas.bench.power for each pattern
.include data.sp

* the cell in the dut slot and its kit cell in the ref slot, written by belas.bench.power
.include cells.sp

* fourteen inverters on each Q
xload_dut1 y_dut1 q_dut vdd_load 0 sg13g2_inv_1
xload_dut2 y_dut2 q_dut vdd_load 0 sg13g2_inv_1
xload_dut3 y_dut3 q_dut vdd_load 0 sg13g2_inv_1
xload_dut4 y_dut4 q_dut vdd_load 0 sg13g2_inv_1
xload_dut5 y_dut5 q_dut vdd_load 0 sg13g2_inv_1
xload_dut6 y_dut6 q_dut vdd_load 0 sg13g2_inv_1
xload_dut7 y_dut7 q_dut vdd_load 0 sg13g2_inv_1
xload_dut8 y_dut8 q_dut vdd_load 0 sg13g2_inv_1
xload_dut9 y_dut9 q_dut vdd_load 0 sg13g2_inv_1
xload_dut10 y_dut10 q_dut vdd_load 0 sg13g2_inv_1
xload_dut11 y_dut11 q_dut vdd_load 0 sg13g2_inv_1
xload_dut12 y_dut12 q_dut vdd_load 0 sg13g2_inv_1
xload_dut13 y_dut13 q_dut vdd_load 0 sg13g2_inv_1
xload_dut14 y_dut14 q_dut vdd_load 0 sg13g2_inv_1
xload_ref1 y_ref1 q_ref vdd_load 0 sg13g2_inv_1
xload_ref2 y_ref2 q_ref vdd_load 0 sg13g2_inv_1
xload_ref3 y_ref3 q_ref vdd_load 0 sg13g2_inv_1
xload_ref4 y_ref4 q_ref vdd_load 0 sg13g2_inv_1
xload_ref5 y_ref5 q_ref vdd_load 0 sg13g2_inv_1
xload_ref6 y_ref6 q_ref vdd_load 0 sg13g2_inv_1
xload_ref7 y_ref7 q_ref vdd_load 0 sg13g2_inv_1
xload_ref8 y_ref8 q_ref vdd_load 0 sg13g2_inv_1
xload_ref9 y_ref9 q_ref vdd_load 0 sg13g2_inv_1
xload_ref10 y_ref10 q_ref vdd_load 0 sg13g2_inv_1
xload_ref11 y_ref11 q_ref vdd_load 0 sg13g2_inv_1
xload_ref12 y_ref12 q_ref vdd_load 0 sg13g2_inv_1
xload_ref13 y_ref13 q_ref vdd_load 0 sg13g2_inv_1
xload_ref14 y_ref14 q_ref vdd_load 0 sg13g2_inv_1

* Keep the 10 ps step of the D-Q bench, so that the supply currents of the clock edges are resolved.
.tran 10p {first+cycles*period-slew/2}

* source currents and levels and Q of both cells, for belas.bench.power to integrate
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata power.dat i(vclk) i(vclkb) i(vd_dut) i(vvdd_dut) i(vclk_ref) i(vd_ref) i(vvdd_ref) v(clk) v(clkb) v(clk_ref) v(d_dut) v(d_ref) v(q_dut) v(q_ref)
.endc

.end
