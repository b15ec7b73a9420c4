* rx_bundle receiver of one bundle and its clock line
.subckt rx_bundle r1 r2 r3 r4 rc
+ dk1_0 dk1_1 dk1_2 dk1_3 dk1_4 dk2_0 dk2_1 dk2_2 dk2_3 dk2_4
+ dk3_0 dk3_1 dk3_2 dk3_3 dk3_4 dk4_0 dk4_1 dk4_2 dk4_3 dk4_4
+ cc0 cc1 cc2 cc3 cc4 dt0 dt1 dt2 dt3
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr0_6 tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 tr1_6
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr2_6 tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 tr3_6
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr4_6 tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 tr5_6
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 tr6_6 tr7_0 tr7_1 tr7_2 tr7_3 tr7_4 tr7_5 tr7_6
+ q0e q0o q1e q1o q2e q2o q3e q3o vdd vss

* pads and terminations
Xpad1 r1 vdd vss pad_esd
Xpad2 r2 vdd vss pad_esd
Xpad3 r3 vdd vss pad_esd
Xpad4 r4 vdd vss pad_esd
Xpadc rc vdd vss pad_esd
Xtermnet r1 r2 r3 r4 vdd vss rx_termnet
Xtermc rc vdd vss term70

* reference from the clock line's mean, one isolated port for each consumer
Xref rc ref vdd vss rx_ref
Xref1 ref ref1 vss rx_refport
Xref2 ref ref2 vss rx_refport
Xref3 ref ref3 vss rx_refport
Xref4 ref ref4 vss rx_refport
Xrefc ref refc vss rx_refport

* line buffers with deskew
Xline1 r1 ref1 dk1_0 dk1_1 dk1_2 dk1_3 dk1_4 o1p o1n vdd vss rx_linebuf
Xline2 r2 ref2 dk2_0 dk2_1 dk2_2 dk2_3 dk2_4 o2p o2n vdd vss rx_linebuf
Xline3 r3 ref3 dk3_0 dk3_1 dk3_2 dk3_3 dk3_4 o3p o3n vdd vss rx_linebuf
Xline4 r4 ref4 dk4_0 dk4_1 dk4_2 dk4_3 dk4_4 o4p o4n vdd vss rx_linebuf

* clock path with centring, then the slicer clock driver
Xclock rc refc cc0 cc1 cc2 cc3 cc4 ckp ckn vdd vss rx_clkbuf
Xc2c ckp ckn dt0 dt1 dt2 dt3 ck ckb vdd vss rx_c2c

* decoders, Hadamard signs by wiring: a line whose sign is negative enters swapped
* t0 zero at 63 ps, because bit 0 carries the least transmitter current and ISI sets its ff_cold eye
Xdec0 o1p o1n o2p o2n o3p o3n o4p o4n dec0p dec0n vdd vss rx_decoder rshunt=2k rdeg=700 cdeg=90f
* t1 trim and zero (75 ps) lowered for output bandwidth, because ISI sets its ff_cold eye
Xdec1 o1p o1n o2p o2n o3n o3p o4n o4p dec1p dec1n vdd vss rx_decoder rshunt=3k rdeg=1.5k cdeg=50f
* t2 zero at 135 ps and trim at 20 kOhm, for the most eye at ff_cold, its weakest corner
Xdec2 o1p o1n o2n o2p o3p o3n o4n o4p dec2p dec2n vdd vss rx_decoder rshunt=20k rdeg=3k cdeg=45f
* t3 as t1, its mirror image in the code
Xdec3 o1p o1n o2n o2p o3n o3p o4p o4n dec3p dec3n vdd vss rx_decoder rshunt=3k rdeg=1.5k cdeg=50f

* slicers: even on ck, odd on ckb, each with its own trim
Xslice0e dec0p dec0n ck t0p t0n q0e q0eb vdd vss rx_slicer
Xtrim0e tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr0_6 t0p t0n vdd vss rx_trim
Xslice0o dec0p dec0n ckb t1p t1n q0o q0ob vdd vss rx_slicer
Xtrim0o tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 tr1_6 t1p t1n vdd vss rx_trim
Xslice1e dec1p dec1n ck t2p t2n q1e q1eb vdd vss rx_slicer
Xtrim1e tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr2_6 t2p t2n vdd vss rx_trim
Xslice1o dec1p dec1n ckb t3p t3n q1o q1ob vdd vss rx_slicer
Xtrim1o tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 tr3_6 t3p t3n vdd vss rx_trim
Xslice2e dec2p dec2n ck t4p t4n q2e q2eb vdd vss rx_slicer
Xtrim2e tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr4_6 t4p t4n vdd vss rx_trim
Xslice2o dec2p dec2n ckb t5p t5n q2o q2ob vdd vss rx_slicer
Xtrim2o tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 tr5_6 t5p t5n vdd vss rx_trim
Xslice3e dec3p dec3n ck t6p t6n q3e q3eb vdd vss rx_slicer
Xtrim3e tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 tr6_6 t6p t6n vdd vss rx_trim
Xslice3o dec3p dec3n ckb t7p t7n q3o q3ob vdd vss rx_slicer
Xtrim3o tr7_0 tr7_1 tr7_2 tr7_3 tr7_4 tr7_5 tr7_6 t7p t7n vdd vss rx_trim

.ends rx_bundle
