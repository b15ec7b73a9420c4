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
Nref_source ref_common vbp vdd vdd pmos_lvt nfin=8      $ 8 fins: one finger of the 160-fin cell source
Nref_switch ref vss ref_common vdd pmos_lvt nfin=6      $ 6 fins: the cell switch density (128 fins for 20 fingers of source)
Rref ref vss {4.03k*rscale}                             $ 4.03 kOhm: 2 IU / 20 = 50 uA in the cell, trimmed for the replica switch density and loop error

* hold vbp against cell kickback
Cvbp vbp vdd {1p*cscale}                                $ 1 pF: about seven times the gate load, keeps the loop pole here

* floor sources with cascodes
Nfloor1_source floor1_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0 = 2 IU / 4
Nfloor1_cascode floor1 vss floor1_common vdd pmos_lvt nfin=8 nf=4   $ 32 fins: same density as a cell switch
Nfloor2_source floor2_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0
Nfloor2_cascode floor2 vss floor2_common vdd pmos_lvt nfin=8 nf=4   $ 32 fins: cascode
Nfloor3_source floor3_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0
Nfloor3_cascode floor3 vss floor3_common vdd pmos_lvt nfin=8 nf=4   $ 32 fins: cascode
Nfloor4_source floor4_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0
Nfloor4_cascode floor4 vss floor4_common vdd pmos_lvt nfin=8 nf=4   $ 32 fins: cascode
Nfloor5_source floor5_common vbp vdd vdd pmos_lvt nfin=8 nf=22  $ 176 fins: 1.1 mA puts the clock mean within 1 mV of the data mean
Nfloor5_cascode floor5 vss floor5_common vdd pmos_lvt nfin=8 nf=18  $ 144 fins: cascode

* junction stand-ins
Cj_ota_diode ota_diode vss {0.3f*cscale}                $ 0.3 fF: 6 fins
Cj_vbp vbp vss {0.3f*cscale}                            $ 0.3 fF: 6 fins
Cj_ref_common ref_common vss {0.7f*cscale}              $ 0.7 fF: 14 fins
Cj_ref ref vss {0.3f*cscale}                            $ 0.3 fF: 6 fins
Cj_floor1 floor1_common vss {3.6f*cscale}               $ 3.6 fF: 72 fins
Cj_floor2 floor2_common vss {3.6f*cscale}               $ 3.6 fF: 72 fins
Cj_floor3 floor3_common vss {3.6f*cscale}               $ 3.6 fF: 72 fins
Cj_floor4 floor4_common vss {3.6f*cscale}               $ 3.6 fF: 72 fins
Cj_floor5 floor5_common vss {16f*cscale}                $ 16 fF: 320 fins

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
