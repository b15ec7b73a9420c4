* tx_mux2 half-rate serializer
.subckt tx_mux2 d0 d1 ck ckb q qb vdd vss

* latch d0 while ck is low
Nl0_in_p l0_in_p d0 vdd vdd pmos_lvt nfin=2             $ 2 fins: settles a0 within a quarter period
Nl0_in_pe a0 ck l0_in_p vdd pmos_lvt nfin=2             $ 2 fins: series with the data device
Nl0_in_ne a0 ckb l0_in_n vss nmos_lvt nfin=2            $ 2 fins: matches the pull-up stack
Nl0_in_n l0_in_n d0 vss vss nmos_lvt nfin=2             $ 2 fins: matches the pull-up stack
Nl0_inv_p b0 a0 vdd vdd pmos_lvt nfin=2                 $ 2 fins: drives the mux and the keeper
Nl0_inv_n b0 a0 vss vss nmos_lvt nfin=2                 $ 2 fins: matches the pull-up
Nl0_fb_p l0_fb_p b0 vdd vdd pmos_lvt nfin=1             $ 1 fin: keeper only
Nl0_fb_pe a0 ckb l0_fb_p vdd pmos_lvt nfin=1            $ 1 fin: keeper only
Nl0_fb_ne a0 ck l0_fb_n vss nmos_lvt nfin=1             $ 1 fin: keeper only
Nl0_fb_n l0_fb_n b0 vss vss nmos_lvt nfin=1             $ 1 fin: keeper only

* latch d1 while ck is high
Nl1_in_p l1_in_p d1 vdd vdd pmos_lvt nfin=2             $ 2 fins: mirror of the d0 latch
Nl1_in_pe a1 ckb l1_in_p vdd pmos_lvt nfin=2            $ 2 fins: mirror of the d0 latch
Nl1_in_ne a1 ck l1_in_n vss nmos_lvt nfin=2             $ 2 fins: mirror of the d0 latch
Nl1_in_n l1_in_n d1 vss vss nmos_lvt nfin=2             $ 2 fins: mirror of the d0 latch
Nl1_inv_p b1 a1 vdd vdd pmos_lvt nfin=2                 $ 2 fins: mirror of the d0 latch
Nl1_inv_n b1 a1 vss vss nmos_lvt nfin=2                 $ 2 fins: mirror of the d0 latch
Nl1_fb_p l1_fb_p b1 vdd vdd pmos_lvt nfin=1             $ 1 fin: keeper only
Nl1_fb_pe a1 ck l1_fb_p vdd pmos_lvt nfin=1             $ 1 fin: keeper only
Nl1_fb_ne a1 ckb l1_fb_n vss nmos_lvt nfin=1            $ 1 fin: keeper only
Nl1_fb_n l1_fb_n b1 vss vss nmos_lvt nfin=1             $ 1 fin: keeper only

* select d0 on ck high, d1 on ck low
* The clock devices sit next to m and mb so that the output edge follows the clock, with the
* latched data already settled on the rail-side devices.
Nm0_p m0_p b0 vdd vdd pmos_lvt nfin=4                   $ 4 fins: m settles in about 5 ps
Nm0_pe m ckb m0_p vdd pmos_lvt nfin=4                   $ 4 fins: series with the data device
Nm0_ne m ck m0_n vss nmos_lvt nfin=3                    $ 3 fins: equal rise and fall on m
Nm0_n m0_n b0 vss vss nmos_lvt nfin=3                   $ 3 fins: series with the clock device
Nm1_p m1_p b1 vdd vdd pmos_lvt nfin=4                   $ 4 fins: mirror of the d0 branch
Nm1_pe m ck m1_p vdd pmos_lvt nfin=4                    $ 4 fins: mirror of the d0 branch
Nm1_ne m ckb m1_n vss nmos_lvt nfin=3                   $ 3 fins: mirror of the d0 branch
Nm1_n m1_n b1 vss vss nmos_lvt nfin=3                   $ 3 fins: mirror of the d0 branch
Nmb0_p mb0_p a0 vdd vdd pmos_lvt nfin=4                 $ 4 fins: mirror of m
Nmb0_pe mb ckb mb0_p vdd pmos_lvt nfin=4                $ 4 fins: mirror of m
Nmb0_ne mb ck mb0_n vss nmos_lvt nfin=3                 $ 3 fins: mirror of m
Nmb0_n mb0_n a0 vss vss nmos_lvt nfin=3                 $ 3 fins: mirror of m
Nmb1_p mb1_p a1 vdd vdd pmos_lvt nfin=4                 $ 4 fins: mirror of m
Nmb1_pe mb ck mb1_p vdd pmos_lvt nfin=4                 $ 4 fins: mirror of m
Nmb1_ne mb ckb mb1_n vss nmos_lvt nfin=3                $ 3 fins: mirror of m
Nmb1_n mb1_n a1 vss vss nmos_lvt nfin=3                 $ 3 fins: mirror of m

* drive the outputs
Nq_p q m vdd vdd pmos_lvt nfin=5                        $ 5 fins: 12 ps edges into four tx_sel inputs at 0.665 V and 105 C
Nq_n q m vss vss nmos_lvt nfin=4                        $ 4 fins: equal rise and fall with the pull-up
Nqb_p qb mb vdd vdd pmos_lvt nfin=5                     $ 5 fins: mirror of q
Nqb_n qb mb vss vss nmos_lvt nfin=4                     $ 4 fins: mirror of q

* junction stand-ins
Cj_a0 a0 vss {0.2f*cscale}                              $ 0.2 fF: 4 fins
Cj_a1 a1 vss {0.2f*cscale}                              $ 0.2 fF: 4 fins
Cj_b0 b0 vss {0.2f*cscale}                              $ 0.2 fF: 4 fins
Cj_b1 b1 vss {0.2f*cscale}                              $ 0.2 fF: 4 fins
Cj_m m vss {0.7f*cscale}                                $ 0.7 fF: 14 fins
Cj_mb mb vss {0.7f*cscale}                              $ 0.7 fF: 14 fins
Cj_q q vss {0.45f*cscale}                               $ 0.45 fF: 9 fins
Cj_qb qb vss {0.45f*cscale}                             $ 0.45 fF: 9 fins

* wire loads
Cw_a0 a0 vss {0.15f*wirex*cscale}
Cw_a1 a1 vss {0.15f*wirex*cscale}
Cw_b0 b0 vss {0.15f*wirex*cscale}
Cw_b1 b1 vss {0.15f*wirex*cscale}
Cw_m m vss {0.15f*wirex*cscale}
Cw_mb mb vss {0.15f*wirex*cscale}
Cw_q q vss {0.15f*wirex*cscale}
Cw_qb qb vss {0.15f*wirex*cscale}
Cw_l0_in_p l0_in_p vss {0.15f*wirex*cscale}
Cw_l0_in_n l0_in_n vss {0.15f*wirex*cscale}
Cw_l1_in_p l1_in_p vss {0.15f*wirex*cscale}
Cw_l1_in_n l1_in_n vss {0.15f*wirex*cscale}
Cw_m0_p m0_p vss {0.15f*wirex*cscale}
Cw_m0_n m0_n vss {0.15f*wirex*cscale}
Cw_m1_p m1_p vss {0.15f*wirex*cscale}
Cw_m1_n m1_n vss {0.15f*wirex*cscale}
Cw_mb0_p mb0_p vss {0.15f*wirex*cscale}
Cw_mb0_n mb0_n vss {0.15f*wirex*cscale}
Cw_mb1_p mb1_p vss {0.15f*wirex*cscale}
Cw_mb1_n mb1_n vss {0.15f*wirex*cscale}
Cw_l0_fb_p l0_fb_p vss {0.15f*wirex*cscale}
Cw_l0_fb_n l0_fb_n vss {0.15f*wirex*cscale}
Cw_l1_fb_p l1_fb_p vss {0.15f*wirex*cscale}
Cw_l1_fb_n l1_fb_n vss {0.15f*wirex*cscale}
.ends tx_mux2
