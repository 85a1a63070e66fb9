* Column D-Q bench of an 8-bit column beside eight kit cells on one sg13g2_buf_4

* search parameters, set for each run
.param offset_col0=800p offset_col3=800p offset_col7=800p offset_kit0=800p offset_kit3=800p offset_kit7=800p
.param rising=1

* timing, with a first edge that sets every Q to its old value one period before the measured edge
.param slew=100p period=2n first=100p edge={first+period} settle=950p early=800p

* supply
vvdd vdd 0 {vdd}

* clock of both columns
vck ck 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})

* data, new value at the offset before the measured edge on bits 0, 3 and 7, early on the others
vd_col0 d_col0 0 pwl(0 {vdd*(1-rising)}
+ {edge-offset_col0-slew/2} {vdd*(1-rising)} {edge-offset_col0+slew/2} {vdd*rising})
vd_col1 d_col1 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_col2 d_col2 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_col3 d_col3 0 pwl(0 {vdd*(1-rising)}
+ {edge-offset_col3-slew/2} {vdd*(1-rising)} {edge-offset_col3+slew/2} {vdd*rising})
vd_col4 d_col4 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_col5 d_col5 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_col6 d_col6 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_col7 d_col7 0 pwl(0 {vdd*(1-rising)}
+ {edge-offset_col7-slew/2} {vdd*(1-rising)} {edge-offset_col7+slew/2} {vdd*rising})
vd_kit0 d_kit0 0 pwl(0 {vdd*(1-rising)}
+ {edge-offset_kit0-slew/2} {vdd*(1-rising)} {edge-offset_kit0+slew/2} {vdd*rising})
vd_kit1 d_kit1 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_kit2 d_kit2 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_kit3 d_kit3 0 pwl(0 {vdd*(1-rising)}
+ {edge-offset_kit3-slew/2} {vdd*(1-rising)} {edge-offset_kit3+slew/2} {vdd*rising})
vd_kit4 d_kit4 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_kit5 d_kit5 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_kit6 d_kit6 0 pwl(0 {vdd*(1-rising)}
+ {edge-early-slew/2} {vdd*(1-rising)} {edge-early+slew/2} {vdd*rising})
vd_kit7 d_kit7 0 pwl(0 {vdd*(1-rising)}
+ {edge-offset_kit7-slew/2} {vdd*(1-rising)} {edge-offset_kit7+slew/2} {vdd*rising})

* the column under test, and the kit column of eight kit cells clocked through one
* sg13g2_buf_4, written by belas.bench.column
.include cells.sp

* fourteen inverters on every Q
xload_col0_1 y_col0_1 q_col0 vdd 0 sg13g2_inv_1
xload_col0_2 y_col0_2 q_col0 vdd 0 sg13g2_inv_1
xload_col0_3 y_col0_3 q_col0 vdd 0 sg13g2_inv_1
xload_col0_4 y_col0_4 q_col0 vdd 0 sg13g2_inv_1
xload_col0_5 y_col0_5 q_col0 vdd 0 sg13g2_inv_1
xload_col0_6 y_col0_6 q_col0 vdd 0 sg13g2_inv_1
xload_col0_7 y_col0_7 q_col0 vdd 0 sg13g2_inv_1
xload_col0_8 y_col0_8 q_col0 vdd 0 sg13g2_inv_1
xload_col0_9 y_col0_9 q_col0 vdd 0 sg13g2_inv_1
xload_col0_10 y_col0_10 q_col0 vdd 0 sg13g2_inv_1
xload_col0_11 y_col0_11 q_col0 vdd 0 sg13g2_inv_1
xload_col0_12 y_col0_12 q_col0 vdd 0 sg13g2_inv_1
xload_col0_13 y_col0_13 q_col0 vdd 0 sg13g2_inv_1
xload_col0_14 y_col0_14 q_col0 vdd 0 sg13g2_inv_1
xload_col1_1 y_col1_1 q_col1 vdd 0 sg13g2_inv_1
xload_col1_2 y_col1_2 q_col1 vdd 0 sg13g2_inv_1
xload_col1_3 y_col1_3 q_col1 vdd 0 sg13g2_inv_1
xload_col1_4 y_col1_4 q_col1 vdd 0 sg13g2_inv_1
xload_col1_5 y_col1_5 q_col1 vdd 0 sg13g2_inv_1
xload_col1_6 y_col1_6 q_col1 vdd 0 sg13g2_inv_1
xload_col1_7 y_col1_7 q_col1 vdd 0 sg13g2_inv_1
xload_col1_8 y_col1_8 q_col1 vdd 0 sg13g2_inv_1
xload_col1_9 y_col1_9 q_col1 vdd 0 sg13g2_inv_1
xload_col1_10 y_col1_10 q_col1 vdd 0 sg13g2_inv_1
xload_col1_11 y_col1_11 q_col1 vdd 0 sg13g2_inv_1
xload_col1_12 y_col1_12 q_col1 vdd 0 sg13g2_inv_1
xload_col1_13 y_col1_13 q_col1 vdd 0 sg13g2_inv_1
xload_col1_14 y_col1_14 q_col1 vdd 0 sg13g2_inv_1
xload_col2_1 y_col2_1 q_col2 vdd 0 sg13g2_inv_1
xload_col2_2 y_col2_2 q_col2 vdd 0 sg13g2_inv_1
xload_col2_3 y_col2_3 q_col2 vdd 0 sg13g2_inv_1
xload_col2_4 y_col2_4 q_col2 vdd 0 sg13g2_inv_1
xload_col2_5 y_col2_5 q_col2 vdd 0 sg13g2_inv_1
xload_col2_6 y_col2_6 q_col2 vdd 0 sg13g2_inv_1
xload_col2_7 y_col2_7 q_col2 vdd 0 sg13g2_inv_1
xload_col2_8 y_col2_8 q_col2 vdd 0 sg13g2_inv_1
xload_col2_9 y_col2_9 q_col2 vdd 0 sg13g2_inv_1
xload_col2_10 y_col2_10 q_col2 vdd 0 sg13g2_inv_1
xload_col2_11 y_col2_11 q_col2 vdd 0 sg13g2_inv_1
xload_col2_12 y_col2_12 q_col2 vdd 0 sg13g2_inv_1
xload_col2_13 y_col2_13 q_col2 vdd 0 sg13g2_inv_1
xload_col2_14 y_col2_14 q_col2 vdd 0 sg13g2_inv_1
xload_col3_1 y_col3_1 q_col3 vdd 0 sg13g2_inv_1
xload_col3_2 y_col3_2 q_col3 vdd 0 sg13g2_inv_1
xload_col3_3 y_col3_3 q_col3 vdd 0 sg13g2_inv_1
xload_col3_4 y_col3_4 q_col3 vdd 0 sg13g2_inv_1
xload_col3_5 y_col3_5 q_col3 vdd 0 sg13g2_inv_1
xload_col3_6 y_col3_6 q_col3 vdd 0 sg13g2_inv_1
xload_col3_7 y_col3_7 q_col3 vdd 0 sg13g2_inv_1
xload_col3_8 y_col3_8 q_col3 vdd 0 sg13g2_inv_1
xload_col3_9 y_col3_9 q_col3 vdd 0 sg13g2_inv_1
xload_col3_10 y_col3_10 q_col3 vdd 0 sg13g2_inv_1
xload_col3_11 y_col3_11 q_col3 vdd 0 sg13g2_inv_1
xload_col3_12 y_col3_12 q_col3 vdd 0 sg13g2_inv_1
xload_col3_13 y_col3_13 q_col3 vdd 0 sg13g2_inv_1
xload_col3_14 y_col3_14 q_col3 vdd 0 sg13g2_inv_1
xload_col4_1 y_col4_1 q_col4 vdd 0 sg13g2_inv_1
xload_col4_2 y_col4_2 q_col4 vdd 0 sg13g2_inv_1
xload_col4_3 y_col4_3 q_col4 vdd 0 sg13g2_inv_1
xload_col4_4 y_col4_4 q_col4 vdd 0 sg13g2_inv_1
xload_col4_5 y_col4_5 q_col4 vdd 0 sg13g2_inv_1
xload_col4_6 y_col4_6 q_col4 vdd 0 sg13g2_inv_1
xload_col4_7 y_col4_7 q_col4 vdd 0 sg13g2_inv_1
xload_col4_8 y_col4_8 q_col4 vdd 0 sg13g2_inv_1
xload_col4_9 y_col4_9 q_col4 vdd 0 sg13g2_inv_1
xload_col4_10 y_col4_10 q_col4 vdd 0 sg13g2_inv_1
xload_col4_11 y_col4_11 q_col4 vdd 0 sg13g2_inv_1
xload_col4_12 y_col4_12 q_col4 vdd 0 sg13g2_inv_1
xload_col4_13 y_col4_13 q_col4 vdd 0 sg13g2_inv_1
xload_col4_14 y_col4_14 q_col4 vdd 0 sg13g2_inv_1
xload_col5_1 y_col5_1 q_col5 vdd 0 sg13g2_inv_1
xload_col5_2 y_col5_2 q_col5 vdd 0 sg13g2_inv_1
xload_col5_3 y_col5_3 q_col5 vdd 0 sg13g2_inv_1
xload_col5_4 y_col5_4 q_col5 vdd 0 sg13g2_inv_1
xload_col5_5 y_col5_5 q_col5 vdd 0 sg13g2_inv_1
xload_col5_6 y_col5_6 q_col5 vdd 0 sg13g2_inv_1
xload_col5_7 y_col5_7 q_col5 vdd 0 sg13g2_inv_1
xload_col5_8 y_col5_8 q_col5 vdd 0 sg13g2_inv_1
xload_col5_9 y_col5_9 q_col5 vdd 0 sg13g2_inv_1
xload_col5_10 y_col5_10 q_col5 vdd 0 sg13g2_inv_1
xload_col5_11 y_col5_11 q_col5 vdd 0 sg13g2_inv_1
xload_col5_12 y_col5_12 q_col5 vdd 0 sg13g2_inv_1
xload_col5_13 y_col5_13 q_col5 vdd 0 sg13g2_inv_1
xload_col5_14 y_col5_14 q_col5 vdd 0 sg13g2_inv_1
xload_col6_1 y_col6_1 q_col6 vdd 0 sg13g2_inv_1
xload_col6_2 y_col6_2 q_col6 vdd 0 sg13g2_inv_1
xload_col6_3 y_col6_3 q_col6 vdd 0 sg13g2_inv_1
xload_col6_4 y_col6_4 q_col6 vdd 0 sg13g2_inv_1
xload_col6_5 y_col6_5 q_col6 vdd 0 sg13g2_inv_1
xload_col6_6 y_col6_6 q_col6 vdd 0 sg13g2_inv_1
xload_col6_7 y_col6_7 q_col6 vdd 0 sg13g2_inv_1
xload_col6_8 y_col6_8 q_col6 vdd 0 sg13g2_inv_1
xload_col6_9 y_col6_9 q_col6 vdd 0 sg13g2_inv_1
xload_col6_10 y_col6_10 q_col6 vdd 0 sg13g2_inv_1
xload_col6_11 y_col6_11 q_col6 vdd 0 sg13g2_inv_1
xload_col6_12 y_col6_12 q_col6 vdd 0 sg13g2_inv_1
xload_col6_13 y_col6_13 q_col6 vdd 0 sg13g2_inv_1
xload_col6_14 y_col6_14 q_col6 vdd 0 sg13g2_inv_1
xload_col7_1 y_col7_1 q_col7 vdd 0 sg13g2_inv_1
xload_col7_2 y_col7_2 q_col7 vdd 0 sg13g2_inv_1
xload_col7_3 y_col7_3 q_col7 vdd 0 sg13g2_inv_1
xload_col7_4 y_col7_4 q_col7 vdd 0 sg13g2_inv_1
xload_col7_5 y_col7_5 q_col7 vdd 0 sg13g2_inv_1
xload_col7_6 y_col7_6 q_col7 vdd 0 sg13g2_inv_1
xload_col7_7 y_col7_7 q_col7 vdd 0 sg13g2_inv_1
xload_col7_8 y_col7_8 q_col7 vdd 0 sg13g2_inv_1
xload_col7_9 y_col7_9 q_col7 vdd 0 sg13g2_inv_1
xload_col7_10 y_col7_10 q_col7 vdd 0 sg13g2_inv_1
xload_col7_11 y_col7_11 q_col7 vdd 0 sg13g2_inv_1
xload_col7_12 y_col7_12 q_col7 vdd 0 sg13g2_inv_1
xload_col7_13 y_col7_13 q_col7 vdd 0 sg13g2_inv_1
xload_col7_14 y_col7_14 q_col7 vdd 0 sg13g2_inv_1
xload_kit0_1 y_kit0_1 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_2 y_kit0_2 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_3 y_kit0_3 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_4 y_kit0_4 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_5 y_kit0_5 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_6 y_kit0_6 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_7 y_kit0_7 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_8 y_kit0_8 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_9 y_kit0_9 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_10 y_kit0_10 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_11 y_kit0_11 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_12 y_kit0_12 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_13 y_kit0_13 q_kit0 vdd 0 sg13g2_inv_1
xload_kit0_14 y_kit0_14 q_kit0 vdd 0 sg13g2_inv_1
xload_kit1_1 y_kit1_1 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_2 y_kit1_2 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_3 y_kit1_3 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_4 y_kit1_4 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_5 y_kit1_5 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_6 y_kit1_6 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_7 y_kit1_7 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_8 y_kit1_8 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_9 y_kit1_9 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_10 y_kit1_10 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_11 y_kit1_11 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_12 y_kit1_12 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_13 y_kit1_13 q_kit1 vdd 0 sg13g2_inv_1
xload_kit1_14 y_kit1_14 q_kit1 vdd 0 sg13g2_inv_1
xload_kit2_1 y_kit2_1 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_2 y_kit2_2 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_3 y_kit2_3 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_4 y_kit2_4 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_5 y_kit2_5 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_6 y_kit2_6 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_7 y_kit2_7 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_8 y_kit2_8 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_9 y_kit2_9 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_10 y_kit2_10 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_11 y_kit2_11 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_12 y_kit2_12 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_13 y_kit2_13 q_kit2 vdd 0 sg13g2_inv_1
xload_kit2_14 y_kit2_14 q_kit2 vdd 0 sg13g2_inv_1
xload_kit3_1 y_kit3_1 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_2 y_kit3_2 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_3 y_kit3_3 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_4 y_kit3_4 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_5 y_kit3_5 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_6 y_kit3_6 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_7 y_kit3_7 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_8 y_kit3_8 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_9 y_kit3_9 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_10 y_kit3_10 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_11 y_kit3_11 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_12 y_kit3_12 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_13 y_kit3_13 q_kit3 vdd 0 sg13g2_inv_1
xload_kit3_14 y_kit3_14 q_kit3 vdd 0 sg13g2_inv_1
xload_kit4_1 y_kit4_1 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_2 y_kit4_2 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_3 y_kit4_3 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_4 y_kit4_4 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_5 y_kit4_5 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_6 y_kit4_6 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_7 y_kit4_7 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_8 y_kit4_8 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_9 y_kit4_9 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_10 y_kit4_10 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_11 y_kit4_11 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_12 y_kit4_12 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_13 y_kit4_13 q_kit4 vdd 0 sg13g2_inv_1
xload_kit4_14 y_kit4_14 q_kit4 vdd 0 sg13g2_inv_1
xload_kit5_1 y_kit5_1 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_2 y_kit5_2 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_3 y_kit5_3 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_4 y_kit5_4 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_5 y_kit5_5 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_6 y_kit5_6 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_7 y_kit5_7 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_8 y_kit5_8 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_9 y_kit5_9 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_10 y_kit5_10 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_11 y_kit5_11 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_12 y_kit5_12 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_13 y_kit5_13 q_kit5 vdd 0 sg13g2_inv_1
xload_kit5_14 y_kit5_14 q_kit5 vdd 0 sg13g2_inv_1
xload_kit6_1 y_kit6_1 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_2 y_kit6_2 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_3 y_kit6_3 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_4 y_kit6_4 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_5 y_kit6_5 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_6 y_kit6_6 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_7 y_kit6_7 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_8 y_kit6_8 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_9 y_kit6_9 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_10 y_kit6_10 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_11 y_kit6_11 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_12 y_kit6_12 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_13 y_kit6_13 q_kit6 vdd 0 sg13g2_inv_1
xload_kit6_14 y_kit6_14 q_kit6 vdd 0 sg13g2_inv_1
xload_kit7_1 y_kit7_1 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_2 y_kit7_2 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_3 y_kit7_3 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_4 y_kit7_4 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_5 y_kit7_5 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_6 y_kit7_6 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_7 y_kit7_7 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_8 y_kit7_8 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_9 y_kit7_9 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_10 y_kit7_10 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_11 y_kit7_11 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_12 y_kit7_12 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_13 y_kit7_13 q_kit7 vdd 0 sg13g2_inv_1
xload_kit7_14 y_kit7_14 q_kit7 vdd 0 sg13g2_inv_1

* Keep the 10 ps step of the slice D-Q bench.
.tran 10p {edge+settle+50p}

* CK-Q of the measured edge, whichever way Q moves
.meas tran clkq_col0 trig v(ck) val={vdd/2} td={edge-period/4} rise=1
+ targ v(q_col0) val={vdd/2} td={edge-period/4} cross=1
.meas tran clkq_col3 trig v(ck) val={vdd/2} td={edge-period/4} rise=1
+ targ v(q_col3) val={vdd/2} td={edge-period/4} cross=1
.meas tran clkq_col7 trig v(ck) val={vdd/2} td={edge-period/4} rise=1
+ targ v(q_col7) val={vdd/2} td={edge-period/4} cross=1
.meas tran clkq_kit0 trig v(ck) val={vdd/2} td={edge-period/4} rise=1
+ targ v(q_kit0) val={vdd/2} td={edge-period/4} cross=1
.meas tran clkq_kit3 trig v(ck) val={vdd/2} td={edge-period/4} rise=1
+ targ v(q_kit3) val={vdd/2} td={edge-period/4} cross=1
.meas tran clkq_kit7 trig v(ck) val={vdd/2} td={edge-period/4} rise=1
+ targ v(q_kit7) val={vdd/2} td={edge-period/4} cross=1

* Q as CK starts to rise, and where it has settled
.meas tran before_col0 find v(q_col0) at={edge-slew/2}
.meas tran before_col3 find v(q_col3) at={edge-slew/2}
.meas tran before_col7 find v(q_col7) at={edge-slew/2}
.meas tran before_kit0 find v(q_kit0) at={edge-slew/2}
.meas tran before_kit3 find v(q_kit3) at={edge-slew/2}
.meas tran before_kit7 find v(q_kit7) at={edge-slew/2}
.meas tran after_col0 find v(q_col0) at={edge+settle}
.meas tran after_col3 find v(q_col3) at={edge+settle}
.meas tran after_col7 find v(q_col7) at={edge+settle}
.meas tran after_kit0 find v(q_kit0) at={edge+settle}
.meas tran after_kit3 find v(q_kit3) at={edge+settle}
.meas tran after_kit7 find v(q_kit7) at={edge+settle}

* spine crossings at the falling CK edge before the measured edge and at the measured edge
.meas tran clk_fall when v(xcol.clk)={vdd/2} fall=1 td={edge-3*period/4}
.meas tran clkb_rise when v(xcol.clkb)={vdd/2} rise=1 td={edge-3*period/4}
.meas tran clk_rise when v(xcol.clk)={vdd/2} rise=1 td={edge-period/4}
.meas tran clkb_fall when v(xcol.clkb)={vdd/2} fall=1 td={edge-period/4}

* spine slews from 20 to 80 % of the swing
.meas tran slew_clk_fall trig v(xcol.clk) val={0.8*vdd} fall=1 td={edge-3*period/4}
+ targ v(xcol.clk) val={0.2*vdd} fall=1 td={edge-3*period/4}
.meas tran slew_clkb_rise trig v(xcol.clkb) val={0.2*vdd} rise=1 td={edge-3*period/4}
+ targ v(xcol.clkb) val={0.8*vdd} rise=1 td={edge-3*period/4}
.meas tran slew_clk_rise trig v(xcol.clk) val={0.2*vdd} rise=1 td={edge-period/4}
+ targ v(xcol.clk) val={0.8*vdd} rise=1 td={edge-period/4}
.meas tran slew_clkb_fall trig v(xcol.clkb) val={0.8*vdd} fall=1 td={edge-period/4}
+ targ v(xcol.clkb) val={0.2*vdd} fall=1 td={edge-period/4}

.end
