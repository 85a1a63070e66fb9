* Column power bench of an 8-bit column beside eight kit cells on one sg13g2_buf_4

* run length in clock cycles, set for each pattern
.param cycles=6

* timing
.param slew=100p period=2n first=100p

* one supply for each column and one for the loads
vvdd_col vdd_col 0 {vdd}
vvdd_kit vdd_kit 0 {vdd}
vvdd_load vdd_load 0 {vdd}

* clock of each column from a source of its own
vck_col ck_col 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
vck_kit ck_kit 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})

* data sources vd_col0 to vd_col7 and vd_kit0 to vd_kit7, written by belas.bench.column for each pattern
.include data.sp

* the column under test, and the kit column of eight kit cells clocked through one
* sg13g2_buf_4, written by belas.bench.column
.include cells.sp

* fourteen inverters on every Q
xload_col0_1 y_col0_1 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_2 y_col0_2 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_3 y_col0_3 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_4 y_col0_4 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_5 y_col0_5 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_6 y_col0_6 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_7 y_col0_7 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_8 y_col0_8 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_9 y_col0_9 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_10 y_col0_10 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_11 y_col0_11 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_12 y_col0_12 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_13 y_col0_13 q_col0 vdd_load 0 sg13g2_inv_1
xload_col0_14 y_col0_14 q_col0 vdd_load 0 sg13g2_inv_1
xload_col1_1 y_col1_1 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_2 y_col1_2 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_3 y_col1_3 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_4 y_col1_4 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_5 y_col1_5 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_6 y_col1_6 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_7 y_col1_7 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_8 y_col1_8 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_9 y_col1_9 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_10 y_col1_10 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_11 y_col1_11 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_12 y_col1_12 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_13 y_col1_13 q_col1 vdd_load 0 sg13g2_inv_1
xload_col1_14 y_col1_14 q_col1 vdd_load 0 sg13g2_inv_1
xload_col2_1 y_col2_1 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_2 y_col2_2 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_3 y_col2_3 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_4 y_col2_4 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_5 y_col2_5 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_6 y_col2_6 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_7 y_col2_7 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_8 y_col2_8 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_9 y_col2_9 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_10 y_col2_10 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_11 y_col2_11 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_12 y_col2_12 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_13 y_col2_13 q_col2 vdd_load 0 sg13g2_inv_1
xload_col2_14 y_col2_14 q_col2 vdd_load 0 sg13g2_inv_1
xload_col3_1 y_col3_1 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_2 y_col3_2 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_3 y_col3_3 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_4 y_col3_4 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_5 y_col3_5 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_6 y_col3_6 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_7 y_col3_7 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_8 y_col3_8 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_9 y_col3_9 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_10 y_col3_10 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_11 y_col3_11 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_12 y_col3_12 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_13 y_col3_13 q_col3 vdd_load 0 sg13g2_inv_1
xload_col3_14 y_col3_14 q_col3 vdd_load 0 sg13g2_inv_1
xload_col4_1 y_col4_1 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_2 y_col4_2 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_3 y_col4_3 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_4 y_col4_4 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_5 y_col4_5 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_6 y_col4_6 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_7 y_col4_7 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_8 y_col4_8 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_9 y_col4_9 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_10 y_col4_10 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_11 y_col4_11 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_12 y_col4_12 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_13 y_col4_13 q_col4 vdd_load 0 sg13g2_inv_1
xload_col4_14 y_col4_14 q_col4 vdd_load 0 sg13g2_inv_1
xload_col5_1 y_col5_1 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_2 y_col5_2 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_3 y_col5_3 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_4 y_col5_4 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_5 y_col5_5 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_6 y_col5_6 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_7 y_col5_7 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_8 y_col5_8 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_9 y_col5_9 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_10 y_col5_10 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_11 y_col5_11 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_12 y_col5_12 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_13 y_col5_13 q_col5 vdd_load 0 sg13g2_inv_1
xload_col5_14 y_col5_14 q_col5 vdd_load 0 sg13g2_inv_1
xload_col6_1 y_col6_1 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_2 y_col6_2 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_3 y_col6_3 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_4 y_col6_4 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_5 y_col6_5 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_6 y_col6_6 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_7 y_col6_7 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_8 y_col6_8 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_9 y_col6_9 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_10 y_col6_10 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_11 y_col6_11 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_12 y_col6_12 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_13 y_col6_13 q_col6 vdd_load 0 sg13g2_inv_1
xload_col6_14 y_col6_14 q_col6 vdd_load 0 sg13g2_inv_1
xload_col7_1 y_col7_1 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_2 y_col7_2 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_3 y_col7_3 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_4 y_col7_4 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_5 y_col7_5 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_6 y_col7_6 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_7 y_col7_7 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_8 y_col7_8 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_9 y_col7_9 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_10 y_col7_10 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_11 y_col7_11 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_12 y_col7_12 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_13 y_col7_13 q_col7 vdd_load 0 sg13g2_inv_1
xload_col7_14 y_col7_14 q_col7 vdd_load 0 sg13g2_inv_1
xload_kit0_1 y_kit0_1 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_2 y_kit0_2 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_3 y_kit0_3 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_4 y_kit0_4 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_5 y_kit0_5 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_6 y_kit0_6 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_7 y_kit0_7 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_8 y_kit0_8 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_9 y_kit0_9 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_10 y_kit0_10 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_11 y_kit0_11 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_12 y_kit0_12 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_13 y_kit0_13 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit0_14 y_kit0_14 q_kit0 vdd_load 0 sg13g2_inv_1
xload_kit1_1 y_kit1_1 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_2 y_kit1_2 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_3 y_kit1_3 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_4 y_kit1_4 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_5 y_kit1_5 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_6 y_kit1_6 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_7 y_kit1_7 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_8 y_kit1_8 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_9 y_kit1_9 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_10 y_kit1_10 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_11 y_kit1_11 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_12 y_kit1_12 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_13 y_kit1_13 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit1_14 y_kit1_14 q_kit1 vdd_load 0 sg13g2_inv_1
xload_kit2_1 y_kit2_1 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_2 y_kit2_2 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_3 y_kit2_3 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_4 y_kit2_4 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_5 y_kit2_5 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_6 y_kit2_6 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_7 y_kit2_7 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_8 y_kit2_8 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_9 y_kit2_9 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_10 y_kit2_10 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_11 y_kit2_11 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_12 y_kit2_12 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_13 y_kit2_13 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit2_14 y_kit2_14 q_kit2 vdd_load 0 sg13g2_inv_1
xload_kit3_1 y_kit3_1 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_2 y_kit3_2 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_3 y_kit3_3 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_4 y_kit3_4 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_5 y_kit3_5 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_6 y_kit3_6 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_7 y_kit3_7 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_8 y_kit3_8 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_9 y_kit3_9 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_10 y_kit3_10 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_11 y_kit3_11 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_12 y_kit3_12 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_13 y_kit3_13 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit3_14 y_kit3_14 q_kit3 vdd_load 0 sg13g2_inv_1
xload_kit4_1 y_kit4_1 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_2 y_kit4_2 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_3 y_kit4_3 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_4 y_kit4_4 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_5 y_kit4_5 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_6 y_kit4_6 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_7 y_kit4_7 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_8 y_kit4_8 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_9 y_kit4_9 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_10 y_kit4_10 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_11 y_kit4_11 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_12 y_kit4_12 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_13 y_kit4_13 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit4_14 y_kit4_14 q_kit4 vdd_load 0 sg13g2_inv_1
xload_kit5_1 y_kit5_1 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_2 y_kit5_2 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_3 y_kit5_3 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_4 y_kit5_4 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_5 y_kit5_5 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_6 y_kit5_6 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_7 y_kit5_7 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_8 y_kit5_8 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_9 y_kit5_9 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_10 y_kit5_10 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_11 y_kit5_11 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_12 y_kit5_12 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_13 y_kit5_13 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit5_14 y_kit5_14 q_kit5 vdd_load 0 sg13g2_inv_1
xload_kit6_1 y_kit6_1 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_2 y_kit6_2 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_3 y_kit6_3 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_4 y_kit6_4 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_5 y_kit6_5 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_6 y_kit6_6 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_7 y_kit6_7 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_8 y_kit6_8 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_9 y_kit6_9 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_10 y_kit6_10 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_11 y_kit6_11 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_12 y_kit6_12 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_13 y_kit6_13 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit6_14 y_kit6_14 q_kit6 vdd_load 0 sg13g2_inv_1
xload_kit7_1 y_kit7_1 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_2 y_kit7_2 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_3 y_kit7_3 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_4 y_kit7_4 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_5 y_kit7_5 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_6 y_kit7_6 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_7 y_kit7_7 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_8 y_kit7_8 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_9 y_kit7_9 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_10 y_kit7_10 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_11 y_kit7_11 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_12 y_kit7_12 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_13 y_kit7_13 q_kit7 vdd_load 0 sg13g2_inv_1
xload_kit7_14 y_kit7_14 q_kit7 vdd_load 0 sg13g2_inv_1

* Keep the 10 ps step of the slice power bench, which resolves the supply currents of the clock edges.
.tran 10p {first+cycles*period-slew/2}

* source currents and levels and every Q, for belas.bench.column to integrate
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata power.dat i(vck_col) i(vck_kit) i(vvdd_col) i(vvdd_kit) i(vd_col0) i(vd_col1) i(vd_col2) i(vd_col3) i(vd_col4) i(vd_col5) i(vd_col6) i(vd_col7) i(vd_kit0) i(vd_kit1) i(vd_kit2) i(vd_kit3) i(vd_kit4) i(vd_kit5) i(vd_kit6) i(vd_kit7) v(ck_col) v(ck_kit) v(d_col0) v(d_col1) v(d_col2) v(d_col3) v(d_col4) v(d_col5) v(d_col6) v(d_col7) v(d_kit0) v(d_kit1) v(d_kit2) v(d_kit3) v(d_kit4) v(d_kit5) v(d_kit6) v(d_kit7) v(q_col0) v(q_col1) v(q_col2) v(q_col3) v(q_col4) v(q_col5) v(q_col6) v(q_col7) v(q_kit0) v(q_kit1) v(q_kit2) v(q_kit3) v(q_kit4) v(q_kit5) v(q_kit6) v(q_kit7)
.endc

.end
