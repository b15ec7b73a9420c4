* rx_linebuf current-mode line buffer with deskew

.subckt rx_linebuf in ref code0 code1 code2 code3 code4 outp outn vdd vss

* constant-gm bias
* Every NMOS diode node below runs at the density of Nbias1, so its gm is ln(4)/Rbias times its
* current ratio and the deskew unit delay tracks Rbias*Cunit rather than the process corner.
Nbias1 nbias nbias vss vss nmos_lvt nfin=4 nf=4 $ 16 fins: reference diode at 1.4 uA a fin at tt, the density of the stage 1 diodes
Nbias2 pbias nbias rbias vss nmos_lvt nfin=4 nf=16 $ 64 fins: four times Nbias1, the ln(4) of the constant-gm loop
Rbias rbias vss {2.2k*rscale} $ 2.2 kOhm: about 22 uA at tt
Nbias3 pbias pbias vdd vdd pmos_lvt nfin=5 nf=4 l=42n $ 20 fins: PMOS diode of the loop, each tail copies it 8.5 times
Nbias4 nbias pbias vdd vdd pmos_lvt nfin=5 nf=4 l=42n $ 20 fins: matches Nbias3
Rstart vdd nbias {2meg*rscale} $ 2 MOhm: start-up leak, under 2 % of the bias current, removes the zero-current state
Cjunction_nbias nbias vss {1.8f*cscale} $ junction stand-in, 36 fins
Cjunction_pbias pbias vss {4.2f*cscale} $ junction stand-in, 84 fins
Cjunction_rbias rbias vss {3.2f*cscale} $ junction stand-in, 64 fins
Cw_nbias nbias vss {0.15f*wirex*cscale}
Cw_pbias pbias vss {0.15f*wirex*cscale}
Cw_rbias rbias vss {0.15f*wirex*cscale}

* stage 1, weak-inversion pair at the line level
Ntailp s1p pbias vdd vdd pmos_lvt nfin=5 nf=34 l=42n $ 170 fins: half of the split tail, 190 uA a side at tt, low density so it saturates at 0.1 V
Ntailn s1n pbias vdd vdd pmos_lvt nfin=5 nf=34 l=42n $ 170 fins: matches Ntailp
Ninp x1p in s1p vdd pmos_lvt nfin=8 nf=26 l=42n $ 208 fins: about 0.9 uA a fin at tt, near weak inversion for the most gm per current, and Vsg low enough that the tail holds 0.1 V at the line's peak
Ninn x1n ref s1n vdd pmos_lvt nfin=8 nf=26 l=42n $ 208 fins: matches Ninp
Rdeg1 s1p s1n {100*rscale} $ 100 Ohm: linearises the pair to 60 mV and holds its gm over the corners
Cdeg1 s1p s1n {250f*cscale} $ 250 fF: zero near 6.4 GHz, lifts the poles of the diode nodes
Cjunction_s1p s1p vss {18.9f*cscale} $ junction stand-in, 378 fins
Cjunction_s1n s1n vss {18.9f*cscale} $ junction stand-in, 378 fins
Cw_s1p s1p vss {0.15f*wirex*cscale}
Cw_s1n s1n vss {0.15f*wirex*cscale}
Nd1p x1p x1p vss vss nmos_lvt nfin=4 nf=17 $ 68 fins: diode at the density of Nbias1, so its gm tracks 1/Rbias
Nd1n x1n x1n vss vss nmos_lvt nfin=4 nf=17 $ 68 fins: matches Nd1p
Nbleed1p x1p nbias vss vss nmos_lvt nfin=4 nf=17 $ 68 fins: sinks half the tail current, so the diode and every later stage run at half the current with the whole signal
Nbleed1n x1n nbias vss vss nmos_lvt nfin=4 nf=17 $ 68 fins: matches Nbleed1p
Cjunction_x1p x1p vss {17.2f*cscale} $ junction stand-in, 344 fins
Cjunction_x1n x1n vss {17.2f*cscale} $ junction stand-in, 344 fins
Cw_x1p x1p vss {0.15f*wirex*cscale}
Cw_x1n x1n vss {0.15f*wirex*cscale}

* stage 2, NMOS mirrors into PMOS diodes
Nm2p x2p x1p vss vss nmos_lvt nfin=4 nf=17 $ 68 fins: unity mirror of Nd1p
Nm2n x2n x1n vss vss nmos_lvt nfin=4 nf=17 $ 68 fins: matches Nm2p
Nd2p x2p x2p vdd vdd pmos_lvt nfin=4 nf=6 $ 24 fins: PMOS diode, mirrored by the next stage
Nd2n x2n x2n vdd vdd pmos_lvt nfin=4 nf=6 $ 24 fins: matches Nd2p
Cjunction_x2p x2p vss {4.6f*cscale} $ junction stand-in, 92 fins
Cjunction_x2n x2n vss {4.6f*cscale} $ junction stand-in, 92 fins
Cw_x2p x2p vss {0.15f*wirex*cscale}
Cw_x2n x2n vss {0.15f*wirex*cscale}

* stage 3, PMOS mirrors into NMOS diodes
Nm3p x3p x2p vdd vdd pmos_lvt nfin=4 nf=6 $ 24 fins: unity mirror of Nd2p
Nm3n x3n x2n vdd vdd pmos_lvt nfin=4 nf=6 $ 24 fins: matches Nm3p
Nd3p x3p x3p vss vss nmos_lvt nfin=4 nf=6 $ 24 fins: NMOS diode, mirrored by stage 4
Nd3n x3n x3n vss vss nmos_lvt nfin=4 nf=6 $ 24 fins: matches Nd3p
Cjunction_x3p x3p vss {2.4f*cscale} $ junction stand-in, 48 fins
Cjunction_x3n x3n vss {2.4f*cscale} $ junction stand-in, 48 fins
Cw_x3p x3p vss {0.15f*wirex*cscale}
Cw_x3n x3n vss {0.15f*wirex*cscale}

* stage 4, NMOS mirrors into PMOS diodes, shifted down for the decoder pairs
* Rshift puts outp and outn I*Rshift below the diodes. The decoder tails keep that drop as headroom, on
* top of the lower Vsg of the decoder pairs.
Nm4p outp x3p vss vss nmos_lvt nfin=4 nf=12 $ 48 fins: mirror of Nd3p at twice its current
Nm4n outn x3n vss vss nmos_lvt nfin=4 nf=12 $ 48 fins: matches Nm4p
Nd4p outdp outdp vdd vdd pmos_lvt nfin=4 nf=6 $ 24 fins: output diode, twice the density of a decoder pair
Nd4n outdn outdn vdd vdd pmos_lvt nfin=4 nf=6 $ 24 fins: matches Nd4p
Rshiftp outdp outp {150*rscale} $ 150 Ohm: 0.13 V across the decoder tails at ss_cold, while Nm4p keeps 0.17 V at ss_hot
Rshiftn outdn outn {150*rscale} $ matches Rshiftp
Cjunction_outdp outdp vss {1.2f*cscale} $ junction stand-in, 24 fins
Cjunction_outdn outdn vss {1.2f*cscale} $ junction stand-in, 24 fins
Cjunction_outp outp vss {2.4f*cscale} $ junction stand-in, 48 fins
Cjunction_outn outn vss {2.4f*cscale} $ junction stand-in, 48 fins
Cw_outdp outdp vss {0.15f*wirex*cscale}
Cw_outdn outdn vss {0.15f*wirex*cscale}
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}

* deskew units on the three inner diode nodes
Xu1p_code4 x1p code4 vdd vss rx_dlyunit units=6
Xu1n_code4 x1n code4 vdd vss rx_dlyunit units=6
Xu1p_code3 x1p code3 vdd vss rx_dlyunit units=3
Xu1n_code3 x1n code3 vdd vss rx_dlyunit units=3
Xu1p_code2 x1p code2 vdd vss rx_dlyunit units=1
Xu1n_code2 x1n code2 vdd vss rx_dlyunit units=1
Xu1p_code1 x1p code1 vdd vss rx_dlyunit units=1
Xu1n_code1 x1n code1 vdd vss rx_dlyunit units=1
Xu3p_code4 x3p code4 vdd vss rx_dlyunit units=5
Xu3n_code4 x3n code4 vdd vss rx_dlyunit units=5
Xu3p_code3 x3p code3 vdd vss rx_dlyunit units=3
Xu3n_code3 x3n code3 vdd vss rx_dlyunit units=3
Xu3p_code2 x3p code2 vdd vss rx_dlyunit units=1
Xu3n_code2 x3n code2 vdd vss rx_dlyunit units=1
Xu3p_code0 x3p code0 vdd vss rx_dlyunit units=1
Xu3n_code0 x3n code0 vdd vss rx_dlyunit units=1
Xu2p_code4 x2p code4 vdd vss rx_dlyunit units=5
Xu2n_code4 x2n code4 vdd vss rx_dlyunit units=5
Xu2p_code3 x2p code3 vdd vss rx_dlyunit units=2
Xu2n_code3 x2n code3 vdd vss rx_dlyunit units=2
Xu2p_code2 x2p code2 vdd vss rx_dlyunit units=2
Xu2n_code2 x2n code2 vdd vss rx_dlyunit units=2
Xu2p_code1 x2p code1 vdd vss rx_dlyunit units=1
Xu2n_code1 x2n code1 vdd vss rx_dlyunit units=1

.ends rx_linebuf
