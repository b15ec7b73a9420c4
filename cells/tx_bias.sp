* tx_bias cell and floor bias
.subckt tx_bias vbp floor1 floor2 floor3 floor4 floor5 vdd vss

* set the I.R target from a divider
Rset_top vdd set {25k*rscale}                           $ 25 kOhm: 20 uA divider, ratio 2/7 at every rscale
Rset_bottom set vss {10k*rscale}                        $ 10 kOhm: 0.2 V target at 0.7 V

* bias the amplifier tail
Nbias_diode tail_gate tail_gate vdd vdd pmos_lvt nfin=2  $ 2 fins: about 20 uA through the resistor
Rbias tail_gate vss {15k*rscale}                        $ 15 kOhm: sets the 20 uA tail
Ntail tail tail_gate vdd vdd pmos_lvt nfin=2            $ 2 fins: mirrors 20 uA into the pair

* amplifier
Nin_ref ota_diode ref tail vdd pmos_lvt nfin=4          $ 4 fins: weak inversion for gm at 10 uA
Nin_set vbp set tail vdd pmos_lvt nfin=4                $ 4 fins: matches the other input
Nmirror_diode ota_diode ota_diode vss vss nmos_lvt nfin=2   $ 2 fins: diode near 0.25 V, close to vbp
Nmirror_out vbp ota_diode vss vss nmos_lvt nfin=2       $ 2 fins: matches the diode

* replica of one cell at one twelfth
Nref_source ref_common vbp vdd vdd pmos_lvt nfin=8      $ 8 fins: one finger of the 96-fin cell source
Nref_switch ref vss ref_common vdd pmos_lvt nfin=8      $ 8 fins: one finger of the cell switch held on
Rref ref vss {2.36k*rscale}                             $ 2.36 kOhm: 83 uA (one twelfth of 2 IU) at the 0.194 V the loop settles to

* hold vbp against cell kickback
Cvbp vbp vdd {1p*cscale}                                $ 1 pF: 60 times the gate load, keeps the loop pole here

* floor sources with cascodes
Nfloor1_source floor1_common vbp vdd vdd pmos_lvt nfin=8 nf=3   $ 24 fins: I0 = 2 IU / 4
Nfloor1_cascode floor1 vss floor1_common vdd pmos_lvt nfin=8 nf=3   $ 24 fins: same density as a cell switch
Nfloor2_source floor2_common vbp vdd vdd pmos_lvt nfin=8 nf=3   $ 24 fins: I0
Nfloor2_cascode floor2 vss floor2_common vdd pmos_lvt nfin=8 nf=3   $ 24 fins: cascode
Nfloor3_source floor3_common vbp vdd vdd pmos_lvt nfin=8 nf=3   $ 24 fins: I0
Nfloor3_cascode floor3 vss floor3_common vdd pmos_lvt nfin=8 nf=3   $ 24 fins: cascode
Nfloor4_source floor4_common vbp vdd vdd pmos_lvt nfin=8 nf=3   $ 24 fins: I0
Nfloor4_cascode floor4 vss floor4_common vdd pmos_lvt nfin=8 nf=3   $ 24 fins: cascode
Nfloor5_source floor5_common vbp vdd vdd pmos_lvt nfin=8 nf=14  $ 112 fins: 1.17 mA, 7/6 of a cell
Nfloor5_cascode floor5 vss floor5_common vdd pmos_lvt nfin=8 nf=14  $ 112 fins: cascode

* junction stand-ins
Cj_ota_diode ota_diode vss {0.3f*cscale}                $ 0.3 fF: 6 fins
Cj_vbp vbp vss {0.3f*cscale}                            $ 0.3 fF: 6 fins
Cj_ref_common ref_common vss {0.8f*cscale}              $ 0.8 fF: 16 fins
Cj_ref ref vss {0.4f*cscale}                            $ 0.4 fF: 8 fins
Cj_floor1 floor1_common vss {2.4f*cscale}               $ 2.4 fF: 48 fins
Cj_floor2 floor2_common vss {2.4f*cscale}               $ 2.4 fF: 48 fins
Cj_floor3 floor3_common vss {2.4f*cscale}               $ 2.4 fF: 48 fins
Cj_floor4 floor4_common vss {2.4f*cscale}               $ 2.4 fF: 48 fins
Cj_floor5 floor5_common vss {11.2f*cscale}              $ 11.2 fF: 224 fins

* wire loads
Cw_set set vss {0.15f*wirex*cscale}
Cw_tail_gate tail_gate vss {0.15f*wirex*cscale}
Cw_tail tail vss {0.15f*wirex*cscale}
Cw_ota_diode ota_diode vss {0.15f*wirex*cscale}
Cw_vbp vbp vss {0.15f*wirex*cscale}
Cw_ref_common ref_common vss {0.15f*wirex*cscale}
Cw_ref ref vss {0.15f*wirex*cscale}
Cw_floor1_common floor1_common vss {0.15f*wirex*cscale}
Cw_floor2_common floor2_common vss {0.15f*wirex*cscale}
Cw_floor3_common floor3_common vss {0.15f*wirex*cscale}
Cw_floor4_common floor4_common vss {0.15f*wirex*cscale}
Cw_floor5_common floor5_common vss {0.15f*wirex*cscale}
.ends tx_bias
