* rx_linebuf line buffer with deskew

.subckt rx_linebuf in ref code0 code1 code2 code3 code4 outp outn vdd vss

* tail bias
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=1 $ 4 fins: reference diode, mirrored to every tail
Rbias vbias vss {6.5k*rscale} $ 6.5 kOhm: tail current times load resistance stays fixed over rscale
Cw_vbias vbias vss {0.15f*wirex*cscale}

* stage 1
Ntail1 s1 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp1 x1n in s1 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin, input at the 0.11 V line level
Ninn1 x1p ref s1 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin, input at the 0.11 V line level
Rloadp1 x1p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn1 x1n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s1 s1 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x1p x1p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x1n x1n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s1 s1 vss {0.15f*wirex*cscale}
Cw_x1p x1p vss {0.15f*wirex*cscale}
Cw_x1n x1n vss {0.15f*wirex*cscale}
* deskew units
Xunitp1_code4 x1p code4 vdd vss rx_dlyunit units=3
Xunitn1_code4 x1n code4 vdd vss rx_dlyunit units=3
Xunitp1_code3 x1p code3 vdd vss rx_dlyunit units=1
Xunitn1_code3 x1n code3 vdd vss rx_dlyunit units=1
Xunitp1_code1 x1p code1 vdd vss rx_dlyunit units=1
Xunitn1_code1 x1n code1 vdd vss rx_dlyunit units=1

* stage 2
Ntail2 s2 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp2 x2n x1p s2 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Ninn2 x2p x1n s2 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Rloadp2 x2p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn2 x2n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s2 s2 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x2p x2p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x2n x2n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s2 s2 vss {0.15f*wirex*cscale}
Cw_x2p x2p vss {0.15f*wirex*cscale}
Cw_x2n x2n vss {0.15f*wirex*cscale}
* deskew units
Xunitp2_code4 x2p code4 vdd vss rx_dlyunit units=3
Xunitn2_code4 x2n code4 vdd vss rx_dlyunit units=3
Xunitp2_code3 x2p code3 vdd vss rx_dlyunit units=1
Xunitn2_code3 x2n code3 vdd vss rx_dlyunit units=1
Xunitp2_code1 x2p code1 vdd vss rx_dlyunit units=1
Xunitn2_code1 x2n code1 vdd vss rx_dlyunit units=1

* stage 3
Ntail3 s3 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp3 x3n x2p s3 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Ninn3 x3p x2n s3 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Rloadp3 x3p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn3 x3n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s3 s3 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x3p x3p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x3n x3n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s3 s3 vss {0.15f*wirex*cscale}
Cw_x3p x3p vss {0.15f*wirex*cscale}
Cw_x3n x3n vss {0.15f*wirex*cscale}
* deskew units
Xunitp3_code4 x3p code4 vdd vss rx_dlyunit units=2
Xunitn3_code4 x3n code4 vdd vss rx_dlyunit units=2
Xunitp3_code3 x3p code3 vdd vss rx_dlyunit units=2
Xunitn3_code3 x3n code3 vdd vss rx_dlyunit units=2
Xunitp3_code0 x3p code0 vdd vss rx_dlyunit units=1
Xunitn3_code0 x3n code0 vdd vss rx_dlyunit units=1

* stage 4
Ntail4 s4 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp4 x4n x3p s4 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Ninn4 x4p x3n s4 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Rloadp4 x4p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn4 x4n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s4 s4 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x4p x4p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x4n x4n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s4 s4 vss {0.15f*wirex*cscale}
Cw_x4p x4p vss {0.15f*wirex*cscale}
Cw_x4n x4n vss {0.15f*wirex*cscale}
* deskew units
Xunitp4_code4 x4p code4 vdd vss rx_dlyunit units=2
Xunitn4_code4 x4n code4 vdd vss rx_dlyunit units=2
Xunitp4_code3 x4p code3 vdd vss rx_dlyunit units=1
Xunitn4_code3 x4n code3 vdd vss rx_dlyunit units=1
Xunitp4_code2 x4p code2 vdd vss rx_dlyunit units=1
Xunitn4_code2 x4n code2 vdd vss rx_dlyunit units=1

* stage 5
Ntail5 s5 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp5 x5n x4p s5 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Ninn5 x5p x4n s5 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Rloadp5 x5p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn5 x5n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s5 s5 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x5p x5p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x5n x5n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s5 s5 vss {0.15f*wirex*cscale}
Cw_x5p x5p vss {0.15f*wirex*cscale}
Cw_x5n x5n vss {0.15f*wirex*cscale}
* deskew units
Xunitp5_code4 x5p code4 vdd vss rx_dlyunit units=2
Xunitn5_code4 x5n code4 vdd vss rx_dlyunit units=2
Xunitp5_code3 x5p code3 vdd vss rx_dlyunit units=1
Xunitn5_code3 x5n code3 vdd vss rx_dlyunit units=1
Xunitp5_code2 x5p code2 vdd vss rx_dlyunit units=1
Xunitn5_code2 x5n code2 vdd vss rx_dlyunit units=1

* stage 6
Ntail6 s6 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp6 x6n x5p s6 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Ninn6 x6p x5n s6 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Rloadp6 x6p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn6 x6n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s6 s6 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x6p x6p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x6n x6n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s6 s6 vss {0.15f*wirex*cscale}
Cw_x6p x6p vss {0.15f*wirex*cscale}
Cw_x6n x6n vss {0.15f*wirex*cscale}
* deskew units
Xunitp6_code4 x6p code4 vdd vss rx_dlyunit units=2
Xunitn6_code4 x6n code4 vdd vss rx_dlyunit units=2
Xunitp6_code3 x6p code3 vdd vss rx_dlyunit units=1
Xunitn6_code3 x6n code3 vdd vss rx_dlyunit units=1
Xunitp6_code2 x6p code2 vdd vss rx_dlyunit units=1
Xunitn6_code2 x6n code2 vdd vss rx_dlyunit units=1

* stage 7
Ntail7 s7 vbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 160 uA tail, 4 times the bias diode
Ninp7 x7n x6p s7 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Ninn7 x7p x6n s7 vdd pmos_lvt nfin=8 nf=1 $ 8 fins per side: about unity gain at 10 uA per fin
Rloadp7 x7p vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Rloadn7 x7n vss {1.8k*rscale} $ 1.8 kOhm: about 0.1 V output common mode, which leaves the next tail its headroom
Cjunction_s7 s7 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_x7p x7p vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_x7n x7n vss {0.4f*cscale} $ junction stand-in, 8 fins
Cw_s7 s7 vss {0.15f*wirex*cscale}
Cw_x7p x7p vss {0.15f*wirex*cscale}
Cw_x7n x7n vss {0.15f*wirex*cscale}
* deskew units
Xunitp7_code4 x7p code4 vdd vss rx_dlyunit units=2
Xunitn7_code4 x7n code4 vdd vss rx_dlyunit units=2
Xunitp7_code3 x7p code3 vdd vss rx_dlyunit units=1
Xunitn7_code3 x7n code3 vdd vss rx_dlyunit units=1
Xunitp7_code2 x7p code2 vdd vss rx_dlyunit units=1
Xunitn7_code2 x7n code2 vdd vss rx_dlyunit units=1

* stage 8
Ntail8 s8 vbias vdd vdd pmos_lvt nfin=8 nf=10 $ 80 fins: 800 uA tail, 20 times the bias diode
Ninp8 outn x7p s8 vdd pmos_lvt nfin=8 nf=5 $ 40 fins per side: drives four decoder inputs, stage gain about 1.3
Ninn8 outp x7n s8 vdd pmos_lvt nfin=8 nf=5 $ 40 fins per side: drives four decoder inputs, stage gain about 1.3
Rloadp8 outp vss {0.7k*rscale} $ 0.7 kOhm: 0.25 V output common mode, low impedance against the decoder inputs
Rloadn8 outn vss {0.7k*rscale} $ 0.7 kOhm: 0.25 V output common mode, low impedance against the decoder inputs
Cjunction_s8 s8 vss {4f*cscale} $ junction stand-in, 80 fins
Cjunction_outp outp vss {2f*cscale} $ junction stand-in, 40 fins
Cjunction_outn outn vss {2f*cscale} $ junction stand-in, 40 fins
Cw_s8 s8 vss {0.15f*wirex*cscale}
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}

.ends rx_linebuf
