* tx_bundle transmitter of one bundle and its clock line
.subckt tx_bundle b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1 cki ckib ckq ckqb
+ s1_10 s0_10 s1_11 s0_11 s1_12 s0_12 s1_13 s0_13 s1_20 s0_20 s1_21 s0_21 s1_22 s0_22 s1_23 s0_23 s1_30 s0_30 s1_31 s0_31 s1_32 s0_32 s1_33 s0_33 s1_40 s0_40 s1_41 s0_41 s1_42 s0_42 s1_43 s0_43
+ dl1_0 dl1_1 dl1_2 dl1_3 dl1_4 dl2_0 dl2_1 dl2_2 dl2_3 dl2_4 dl3_0 dl3_1 dl3_2 dl3_3 dl3_4 dl4_0 dl4_1 dl4_2 dl4_3 dl4_4 dlc_0 dlc_1 dlc_2 dlc_3 dlc_4
+ l1 l2 l3 l4 lc vdd vss

* serialize the four bits
Xmux0 b0d0 b0d1 cki ckib bit0 bit0b vdd vss tx_mux2
Xmux1 b1d0 b1d1 cki ckib bit1 bit1b vdd vss tx_mux2
Xmux2 b2d0 b2d1 cki ckib bit2 bit2b vdd vss tx_mux2
Xmux3 b3d0 b3d1 cki ckib bit3 bit3b vdd vss tx_mux2

* serialize training and clock on the quadrature clock
Xmux_train td0 td1 ckq ckqb train trainb vdd vss tx_mux2
Xmux_clock vdd vss ckq ckqb clock clockb vdd vss tx_mux2

* buffer training, one select per line
* Each buffer is a tx_sel held in its own-bit mode, so the training mux sees the same four-select
* load as a data mux and each buffer drives four selects.
Xtrain_buffer1 train trainb vss vdd vss vss train1 train1b vdd vss tx_sel
Xtrain_buffer2 train trainb vss vdd vss vss train2 train2b vdd vss tx_sel
Xtrain_buffer3 train trainb vss vdd vss vss train3 train3b vdd vss tx_sel
Xtrain_buffer4 train trainb vss vdd vss vss train4 train4b vdd vss tx_sel

* select, delay and steer the data lines
* A cell whose Hadamard sign is negative takes its bit with d and db swapped. The training bit
* is never swapped, so the four cells of a line in training move together.
* Each bit's cells have 25 uA of IU a source finger, so IU is 0.30, 0.525, 0.75 and 0.525 mA on
* t0 to t3 at tt, the more where the mode's load is lower. Bits 0 and 2 have as many fingers as
* bits 1 and 3, so a line that holds bits 0 and 2 on carries exactly the traffic mean.
Xsel10 bit0 bit0b train1 train1b s1_10 s0_10 y10 y10b vdd vss tx_sel
Xdly10 y10 y10b dl1_0 dl1_1 dl1_2 dl1_3 dl1_4 vbp z10 z10b vdd vss tx_dly
Xcell10 z10 z10b l1 vss vbp vdd vss tx_cell fingers=12 drive=11
Xsel11 bit1 bit1b train1 train1b s1_11 s0_11 y11 y11b vdd vss tx_sel
Xdly11 y11 y11b dl1_0 dl1_1 dl1_2 dl1_3 dl1_4 vbp z11 z11b vdd vss tx_dly
Xcell11 z11 z11b l1 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel12 bit2 bit2b train1 train1b s1_12 s0_12 y12 y12b vdd vss tx_sel
Xdly12 y12 y12b dl1_0 dl1_1 dl1_2 dl1_3 dl1_4 vbp z12 z12b vdd vss tx_dly
Xcell12 z12 z12b l1 vss vbp vdd vss tx_cell fingers=30 drive=28
Xsel13 bit3 bit3b train1 train1b s1_13 s0_13 y13 y13b vdd vss tx_sel
Xdly13 y13 y13b dl1_0 dl1_1 dl1_2 dl1_3 dl1_4 vbp z13 z13b vdd vss tx_dly
Xcell13 z13 z13b l1 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel20 bit0 bit0b train2 train2b s1_20 s0_20 y20 y20b vdd vss tx_sel
Xdly20 y20 y20b dl2_0 dl2_1 dl2_2 dl2_3 dl2_4 vbp z20 z20b vdd vss tx_dly
Xcell20 z20 z20b l2 vss vbp vdd vss tx_cell fingers=12 drive=11
Xsel21 bit1 bit1b train2 train2b s1_21 s0_21 y21 y21b vdd vss tx_sel
Xdly21 y21 y21b dl2_0 dl2_1 dl2_2 dl2_3 dl2_4 vbp z21 z21b vdd vss tx_dly
Xcell21 z21 z21b l2 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel22 bit2b bit2 train2 train2b s1_22 s0_22 y22 y22b vdd vss tx_sel
Xdly22 y22 y22b dl2_0 dl2_1 dl2_2 dl2_3 dl2_4 vbp z22 z22b vdd vss tx_dly
Xcell22 z22 z22b l2 vss vbp vdd vss tx_cell fingers=30 drive=28
Xsel23 bit3b bit3 train2 train2b s1_23 s0_23 y23 y23b vdd vss tx_sel
Xdly23 y23 y23b dl2_0 dl2_1 dl2_2 dl2_3 dl2_4 vbp z23 z23b vdd vss tx_dly
Xcell23 z23 z23b l2 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel30 bit0 bit0b train3 train3b s1_30 s0_30 y30 y30b vdd vss tx_sel
Xdly30 y30 y30b dl3_0 dl3_1 dl3_2 dl3_3 dl3_4 vbp z30 z30b vdd vss tx_dly
Xcell30 z30 z30b l3 vss vbp vdd vss tx_cell fingers=12 drive=11
Xsel31 bit1b bit1 train3 train3b s1_31 s0_31 y31 y31b vdd vss tx_sel
Xdly31 y31 y31b dl3_0 dl3_1 dl3_2 dl3_3 dl3_4 vbp z31 z31b vdd vss tx_dly
Xcell31 z31 z31b l3 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel32 bit2 bit2b train3 train3b s1_32 s0_32 y32 y32b vdd vss tx_sel
Xdly32 y32 y32b dl3_0 dl3_1 dl3_2 dl3_3 dl3_4 vbp z32 z32b vdd vss tx_dly
Xcell32 z32 z32b l3 vss vbp vdd vss tx_cell fingers=30 drive=28
Xsel33 bit3b bit3 train3 train3b s1_33 s0_33 y33 y33b vdd vss tx_sel
Xdly33 y33 y33b dl3_0 dl3_1 dl3_2 dl3_3 dl3_4 vbp z33 z33b vdd vss tx_dly
Xcell33 z33 z33b l3 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel40 bit0 bit0b train4 train4b s1_40 s0_40 y40 y40b vdd vss tx_sel
Xdly40 y40 y40b dl4_0 dl4_1 dl4_2 dl4_3 dl4_4 vbp z40 z40b vdd vss tx_dly
Xcell40 z40 z40b l4 vss vbp vdd vss tx_cell fingers=12 drive=11
Xsel41 bit1b bit1 train4 train4b s1_41 s0_41 y41 y41b vdd vss tx_sel
Xdly41 y41 y41b dl4_0 dl4_1 dl4_2 dl4_3 dl4_4 vbp z41 z41b vdd vss tx_dly
Xcell41 z41 z41b l4 vss vbp vdd vss tx_cell fingers=21 drive=20
Xsel42 bit2b bit2 train4 train4b s1_42 s0_42 y42 y42b vdd vss tx_sel
Xdly42 y42 y42b dl4_0 dl4_1 dl4_2 dl4_3 dl4_4 vbp z42 z42b vdd vss tx_dly
Xcell42 z42 z42b l4 vss vbp vdd vss tx_cell fingers=30 drive=28
Xsel43 bit3 bit3b train4 train4b s1_43 s0_43 y43 y43b vdd vss tx_sel
Xdly43 y43 y43b dl4_0 dl4_1 dl4_2 dl4_3 dl4_4 vbp z43 z43b vdd vss tx_dly
Xcell43 z43 z43b l4 vss vbp vdd vss tx_cell fingers=21 drive=20

* select, delay and steer the clock line
* The clock line's launch delay takes the mean of the data lines' codes, so its delay and drift
* stay common to clock and data.
* The clock cells are built from the data cells' finger, so their current follows the data cells' over
* the corners and the clock mean stays on the data mean.
Xsel_clock0 clock clockb vss vdd vss vss yc0 yc0b vdd vss tx_sel
Xdly_clock0 yc0 yc0b dlc_0 dlc_1 dlc_2 dlc_3 dlc_4 vbp zc0 zc0b vdd vss tx_dly
Xcell_clock0 zc0 zc0b lc vss vbp vdd vss tx_cell fingers=20 drive=19
Xsel_clock1 clock clockb vss vdd vss vss yc1 yc1b vdd vss tx_sel
Xdly_clock1 yc1 yc1b dlc_0 dlc_1 dlc_2 dlc_3 dlc_4 vbp zc1 zc1b vdd vss tx_dly
Xcell_clock1 zc1 zc1b lc vss vbp vdd vss tx_cell fingers=20 drive=19
Xsel_clock2 clock clockb vss vdd vss vss yc2 yc2b vdd vss tx_sel
Xdly_clock2 yc2 yc2b dlc_0 dlc_1 dlc_2 dlc_3 dlc_4 vbp zc2 zc2b vdd vss tx_dly
Xcell_clock2 zc2 zc2b lc vss vbp vdd vss tx_cell fingers=20 drive=19
Xsel_clock3 clock clockb vss vdd vss vss yc3 yc3b vdd vss tx_sel
Xdly_clock3 yc3 yc3b dlc_0 dlc_1 dlc_2 dlc_3 dlc_4 vbp zc3 zc3b vdd vss tx_dly
Xcell_clock3 zc3 zc3b lc vss vbp vdd vss tx_cell fingers=20 drive=19

* bias and floors
Xbias vbp l1 l2 l3 l4 lc vdd vss tx_bias

.ends tx_bundle
