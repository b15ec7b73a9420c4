* rx_linebuf line buffer with deskew

.subckt rx_linebuf in ref code0 code1 code2 code3 code4 outp outn vdd vss

* tail bias
* 4 fins: reference diode, mirrored to every tail
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=1
* 6.5 kOhm: tail current times load resistance stays fixed over rscale
Rbias vbias vss {6.5k*rscale}
Cw_vbias vbias vss {0.15f*wirex*cscale}

* stage 1
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail1 s1 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin, input at the 0.11 V line level
Ninp1 x1n in s1 vdd pmos_lvt nfin=8 nf=1
Ninn1 x1p ref s1 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp1 x1p vss {1.8k*rscale}
Rloadn1 x1n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s1 s1 vss {0.8f*cscale}
Cjunction_x1p x1p vss {0.4f*cscale}
Cjunction_x1n x1n vss {0.4f*cscale}
Cw_s1 s1 vss {0.15f*wirex*cscale}
Cw_x1p x1p vss {0.15f*wirex*cscale}
Cw_x1n x1n vss {0.15f*wirex*cscale}
* deskew units
Xunitp1_1 x1p code4 vdd vss rx_dlyunit
Xunitn1_1 x1n code4 vdd vss rx_dlyunit
Xunitp1_2 x1p code4 vdd vss rx_dlyunit
Xunitn1_2 x1n code4 vdd vss rx_dlyunit
Xunitp1_3 x1p code4 vdd vss rx_dlyunit
Xunitn1_3 x1n code4 vdd vss rx_dlyunit
Xunitp1_4 x1p code3 vdd vss rx_dlyunit
Xunitn1_4 x1n code3 vdd vss rx_dlyunit
Xunitp1_5 x1p code1 vdd vss rx_dlyunit
Xunitn1_5 x1n code1 vdd vss rx_dlyunit

* stage 2
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail2 s2 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin
Ninp2 x2n x1p s2 vdd pmos_lvt nfin=8 nf=1
Ninn2 x2p x1n s2 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp2 x2p vss {1.8k*rscale}
Rloadn2 x2n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s2 s2 vss {0.8f*cscale}
Cjunction_x2p x2p vss {0.4f*cscale}
Cjunction_x2n x2n vss {0.4f*cscale}
Cw_s2 s2 vss {0.15f*wirex*cscale}
Cw_x2p x2p vss {0.15f*wirex*cscale}
Cw_x2n x2n vss {0.15f*wirex*cscale}
* deskew units
Xunitp2_1 x2p code4 vdd vss rx_dlyunit
Xunitn2_1 x2n code4 vdd vss rx_dlyunit
Xunitp2_2 x2p code4 vdd vss rx_dlyunit
Xunitn2_2 x2n code4 vdd vss rx_dlyunit
Xunitp2_3 x2p code4 vdd vss rx_dlyunit
Xunitn2_3 x2n code4 vdd vss rx_dlyunit
Xunitp2_4 x2p code3 vdd vss rx_dlyunit
Xunitn2_4 x2n code3 vdd vss rx_dlyunit
Xunitp2_5 x2p code1 vdd vss rx_dlyunit
Xunitn2_5 x2n code1 vdd vss rx_dlyunit

* stage 3
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail3 s3 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin
Ninp3 x3n x2p s3 vdd pmos_lvt nfin=8 nf=1
Ninn3 x3p x2n s3 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp3 x3p vss {1.8k*rscale}
Rloadn3 x3n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s3 s3 vss {0.8f*cscale}
Cjunction_x3p x3p vss {0.4f*cscale}
Cjunction_x3n x3n vss {0.4f*cscale}
Cw_s3 s3 vss {0.15f*wirex*cscale}
Cw_x3p x3p vss {0.15f*wirex*cscale}
Cw_x3n x3n vss {0.15f*wirex*cscale}
* deskew units
Xunitp3_1 x3p code4 vdd vss rx_dlyunit
Xunitn3_1 x3n code4 vdd vss rx_dlyunit
Xunitp3_2 x3p code4 vdd vss rx_dlyunit
Xunitn3_2 x3n code4 vdd vss rx_dlyunit
Xunitp3_3 x3p code3 vdd vss rx_dlyunit
Xunitn3_3 x3n code3 vdd vss rx_dlyunit
Xunitp3_4 x3p code3 vdd vss rx_dlyunit
Xunitn3_4 x3n code3 vdd vss rx_dlyunit
Xunitp3_5 x3p code0 vdd vss rx_dlyunit
Xunitn3_5 x3n code0 vdd vss rx_dlyunit

* stage 4
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail4 s4 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin
Ninp4 x4n x3p s4 vdd pmos_lvt nfin=8 nf=1
Ninn4 x4p x3n s4 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp4 x4p vss {1.8k*rscale}
Rloadn4 x4n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s4 s4 vss {0.8f*cscale}
Cjunction_x4p x4p vss {0.4f*cscale}
Cjunction_x4n x4n vss {0.4f*cscale}
Cw_s4 s4 vss {0.15f*wirex*cscale}
Cw_x4p x4p vss {0.15f*wirex*cscale}
Cw_x4n x4n vss {0.15f*wirex*cscale}
* deskew units
Xunitp4_1 x4p code4 vdd vss rx_dlyunit
Xunitn4_1 x4n code4 vdd vss rx_dlyunit
Xunitp4_2 x4p code4 vdd vss rx_dlyunit
Xunitn4_2 x4n code4 vdd vss rx_dlyunit
Xunitp4_3 x4p code3 vdd vss rx_dlyunit
Xunitn4_3 x4n code3 vdd vss rx_dlyunit
Xunitp4_4 x4p code2 vdd vss rx_dlyunit
Xunitn4_4 x4n code2 vdd vss rx_dlyunit

* stage 5
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail5 s5 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin
Ninp5 x5n x4p s5 vdd pmos_lvt nfin=8 nf=1
Ninn5 x5p x4n s5 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp5 x5p vss {1.8k*rscale}
Rloadn5 x5n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s5 s5 vss {0.8f*cscale}
Cjunction_x5p x5p vss {0.4f*cscale}
Cjunction_x5n x5n vss {0.4f*cscale}
Cw_s5 s5 vss {0.15f*wirex*cscale}
Cw_x5p x5p vss {0.15f*wirex*cscale}
Cw_x5n x5n vss {0.15f*wirex*cscale}
* deskew units
Xunitp5_1 x5p code4 vdd vss rx_dlyunit
Xunitn5_1 x5n code4 vdd vss rx_dlyunit
Xunitp5_2 x5p code4 vdd vss rx_dlyunit
Xunitn5_2 x5n code4 vdd vss rx_dlyunit
Xunitp5_3 x5p code3 vdd vss rx_dlyunit
Xunitn5_3 x5n code3 vdd vss rx_dlyunit
Xunitp5_4 x5p code2 vdd vss rx_dlyunit
Xunitn5_4 x5n code2 vdd vss rx_dlyunit

* stage 6
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail6 s6 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin
Ninp6 x6n x5p s6 vdd pmos_lvt nfin=8 nf=1
Ninn6 x6p x5n s6 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp6 x6p vss {1.8k*rscale}
Rloadn6 x6n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s6 s6 vss {0.8f*cscale}
Cjunction_x6p x6p vss {0.4f*cscale}
Cjunction_x6n x6n vss {0.4f*cscale}
Cw_s6 s6 vss {0.15f*wirex*cscale}
Cw_x6p x6p vss {0.15f*wirex*cscale}
Cw_x6n x6n vss {0.15f*wirex*cscale}
* deskew units
Xunitp6_1 x6p code4 vdd vss rx_dlyunit
Xunitn6_1 x6n code4 vdd vss rx_dlyunit
Xunitp6_2 x6p code4 vdd vss rx_dlyunit
Xunitn6_2 x6n code4 vdd vss rx_dlyunit
Xunitp6_3 x6p code3 vdd vss rx_dlyunit
Xunitn6_3 x6n code3 vdd vss rx_dlyunit
Xunitp6_4 x6p code2 vdd vss rx_dlyunit
Xunitn6_4 x6n code2 vdd vss rx_dlyunit

* stage 7
* 16 fins: 160 uA tail, 4 times the bias diode
Ntail7 s7 vbias vdd vdd pmos_lvt nfin=16 nf=1
* 8 fins per side: about unity gain at 10 uA per fin
Ninp7 x7n x6p s7 vdd pmos_lvt nfin=8 nf=1
Ninn7 x7p x6n s7 vdd pmos_lvt nfin=8 nf=1
* 1.8 kOhm: 0.14 V output common mode at the tail current
Rloadp7 x7p vss {1.8k*rscale}
Rloadn7 x7n vss {1.8k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s7 s7 vss {0.8f*cscale}
Cjunction_x7p x7p vss {0.4f*cscale}
Cjunction_x7n x7n vss {0.4f*cscale}
Cw_s7 s7 vss {0.15f*wirex*cscale}
Cw_x7p x7p vss {0.15f*wirex*cscale}
Cw_x7n x7n vss {0.15f*wirex*cscale}
* deskew units
Xunitp7_1 x7p code4 vdd vss rx_dlyunit
Xunitn7_1 x7n code4 vdd vss rx_dlyunit
Xunitp7_2 x7p code4 vdd vss rx_dlyunit
Xunitn7_2 x7n code4 vdd vss rx_dlyunit
Xunitp7_3 x7p code3 vdd vss rx_dlyunit
Xunitn7_3 x7n code3 vdd vss rx_dlyunit
Xunitp7_4 x7p code2 vdd vss rx_dlyunit
Xunitn7_4 x7n code2 vdd vss rx_dlyunit

* stage 8
* 20 fins: 200 uA tail, 5 times the bias diode
Ntail8 s8 vbias vdd vdd pmos_lvt nfin=20 nf=1
* 10 fins per side: about unity gain at 10 uA per fin
Ninp8 outn x7p s8 vdd pmos_lvt nfin=10 nf=1
Ninn8 outp x7n s8 vdd pmos_lvt nfin=10 nf=1
* 2.6 kOhm: 0.26 V output common mode at the tail current
Rloadp8 outp vss {2.6k*rscale}
Rloadn8 outn vss {2.6k*rscale}
* drain stand-ins, 0.05 fF per fin
Cjunction_s8 s8 vss {1f*cscale}
Cjunction_outp outp vss {0.5f*cscale}
Cjunction_outn outn vss {0.5f*cscale}
Cw_s8 s8 vss {0.15f*wirex*cscale}
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}

.ends rx_linebuf
