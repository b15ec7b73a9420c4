* tx_bias cell and floor bias
.subckt tx_bias vbp floor1 floor2 floor3 floor4 floor5 vdd vss

* set the I.R target from a divider
Rset_top vdd set {25k*rscale}                           $ 25 kOhm: 20 uA divider, ratio 2/7 at every rscale
Rset_bottom set vss {10k*rscale}                        $ 10 kOhm: 0.2 V target at 0.7 V, so the pair keeps its Vsd above a low NMOS load

* bias the amplifier tail
Nbias_diode tail_gate tail_gate vdd vdd pmos_lvt nfin=4 l=105n  $ 4 fins: diode and resistor, so the tail is never off
Rbias tail_gate vss {12k*rscale}                        $ 12 kOhm: about 17 uA at tt
Ntail tail tail_gate vdd vdd pmos_lvt nfin=4 l=105n     $ 4 fins: mirrors the diode into the pair

* amplifier
Nin_set ota_diode set tail vdd pmos_lvt nfin=8 nf=2 l=105n   $ 16 fins: near weak inversion, the tail keeps its headroom at 0.665 V
Nin_ref drive ref tail vdd pmos_lvt nfin=8 nf=2 l=105n       $ 16 fins: matches the other input
Nmirror_diode ota_diode ota_diode vss vss nmos_lvt nfin=8 nf=2 l=105n   $ 16 fins: low density, so the pair keeps its Vsd
Nmirror_out drive ota_diode vss vss nmos_lvt nfin=8 nf=2 l=105n         $ 16 fins: matches the diode
Ccomp drive comp {150f*cscale}                          $ 150 fF: dominant pole, 74 MHz crossover at ss_hot
Rcomp comp vss {2k*rscale}                              $ 2 kOhm: zero that keeps 58 degrees of phase margin at ff_cold

* drive vbp through a diode
Nsink vbp drive vss vss nmos_lvt nfin=8 nf=48 l=105n    $ 384 fins: the mirror diode's density, so drive sits at its voltage
Ndiode vbp vbp vdd vdd pmos_lvt nfin=8 nf=4             $ 32 fins: a fifth of a clock cell's source, holds vbp at 1/gm
Cvbp vbp vdd {0.5p*cscale}                              $ 0.5 pF: about three times the gate load, cuts the cells' kick

* start-up path
* With no cell current the sense device is off, the resistor pulls start_gate low and the start
* device drives the sink on. Once vbp is low enough for the cells to conduct, it lets go.
Nstart_sense start_gate vbp vdd vdd pmos_lvt nfin=2     $ 2 fins: a 1/80 cell source, about 12 uA when the cells run
Rstart start_gate vss {400k*rscale}                     $ 400 kOhm: under 2 uA, a fraction of what the sense device carries once the cells run
Nstart drive start_gate vdd vdd pmos_lvt nfin=2         $ 2 fins: slews the compensation cap in about 2 ns

* replica of one cell finger
Nref_source ref_common vbp vdd vdd pmos_lvt nfin=8      $ 8 fins: one source finger of a cell
Nref_switch ref vss ref_common vdd pmos_lvt nfin=12     $ 12 fins: one switch finger of a cell, so the replica source sits where a cell source does
Rref ref vss {4.02k*rscale}                             $ 4.02 kOhm: 50 uA, trimmed so a 20-finger cell gives IU = 0.5 mA

* floor sources with cascodes
Nfloor1_source floor1_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0 = 2 IU / 4
Nfloor1_cascode floor1 vss floor1_common vdd pmos_lvt nfin=12 nf=5   $ 60 fins: a cell switch finger for every source finger
Nfloor2_source floor2_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0
Nfloor2_cascode floor2 vss floor2_common vdd pmos_lvt nfin=12 nf=5   $ 60 fins: cascode
Nfloor3_source floor3_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0
Nfloor3_cascode floor3 vss floor3_common vdd pmos_lvt nfin=12 nf=5   $ 60 fins: cascode
Nfloor4_source floor4_common vbp vdd vdd pmos_lvt nfin=8 nf=5   $ 40 fins: I0
Nfloor4_cascode floor4 vss floor4_common vdd pmos_lvt nfin=12 nf=5   $ 60 fins: cascode
Nfloor5_source floor5_common vbp vdd vdd pmos_lvt nfin=8 nf=25  $ 200 fins: 1.25 mA puts the clock mean within 1 mV of the data mean
Nfloor5_cascode floor5 vss floor5_common vdd pmos_lvt nfin=12 nf=25 $ 300 fins: cascode

* junction stand-ins
Cj_tail_gate tail_gate vss {0.2f*cscale}                $ 0.2 fF: 4 fins
Cj_tail tail vss {1.8f*cscale}                          $ 1.8 fF: 36 fins
Cj_ota_diode ota_diode vss {1.6f*cscale}                $ 1.6 fF: 32 fins
Cj_drive drive vss {1.7f*cscale}                        $ 1.7 fF: 34 fins
Cj_vbp vbp vss {20.8f*cscale}                           $ 20.8 fF: 416 fins
Cj_start_gate start_gate vss {0.1f*cscale}              $ 0.1 fF: 2 fins
Cj_ref_common ref_common vss {1.0f*cscale}              $ 1.0 fF: 20 fins
Cj_ref ref vss {0.6f*cscale}                            $ 0.6 fF: 12 fins
Cj_floor1 floor1_common vss {5f*cscale}                 $ 5 fF: 100 fins
Cj_floor2 floor2_common vss {5f*cscale}                 $ 5 fF: 100 fins
Cj_floor3 floor3_common vss {5f*cscale}                 $ 5 fF: 100 fins
Cj_floor4 floor4_common vss {5f*cscale}                 $ 5 fF: 100 fins
Cj_floor5 floor5_common vss {25f*cscale}                $ 25 fF: 500 fins

* wire loads
Cw_set set vss {0.15f*wirex*cscale}
Cw_tail_gate tail_gate vss {0.15f*wirex*cscale}
Cw_tail tail vss {0.15f*wirex*cscale}
Cw_ota_diode ota_diode vss {0.15f*wirex*cscale}
Cw_drive drive vss {0.15f*wirex*cscale}
Cw_comp comp vss {0.15f*wirex*cscale}
Cw_vbp vbp vss {0.15f*wirex*cscale}
Cw_start_gate start_gate vss {0.15f*wirex*cscale}
Cw_ref_common ref_common vss {0.15f*wirex*cscale}
Cw_ref ref vss {0.15f*wirex*cscale}
Cw_floor1_common floor1_common vss {0.15f*wirex*cscale}
Cw_floor2_common floor2_common vss {0.15f*wirex*cscale}
Cw_floor3_common floor3_common vss {0.15f*wirex*cscale}
Cw_floor4_common floor4_common vss {0.15f*wirex*cscale}
Cw_floor5_common floor5_common vss {0.15f*wirex*cscale}
.ends tx_bias
