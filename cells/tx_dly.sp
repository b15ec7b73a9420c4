* tx_dly launch delay
.subckt tx_dly y yb code0 code1 code2 code3 code4 vbp delayed delayedb vdd vss

* late copies of the inputs
Nlate_mid_p late_mid yb vdd vdd pmos_lvt nfin=1         $ 1 fin: a few ps of delay, no load to speak of
Nlate_mid_n late_mid yb vss vss nmos_lvt nfin=1         $ 1 fin: as the pull-up
Nlate_p late late_mid vdd vdd pmos_lvt nfin=2           $ 2 fins: drives the two reset gates
Nlate_n late late_mid vss vss nmos_lvt nfin=2           $ 2 fins: as the pull-up
Nlateb_mid_p lateb_mid y vdd vdd pmos_lvt nfin=1        $ mirror of the delayed side
Nlateb_mid_n lateb_mid y vss vss nmos_lvt nfin=1        $ mirror of the delayed side
Nlateb_p lateb lateb_mid vdd vdd pmos_lvt nfin=2        $ mirror of the delayed side
Nlateb_n lateb lateb_mid vss vss nmos_lvt nfin=2        $ mirror of the delayed side

* ramp for the delayed output, from yb
* The ramp starts on the starved current as soon as yb falls and resets only once both yb and
* its late copy are high. The extra few ps let a lone bit at code 31 cross at the slow corners.
* Only the rising edges of delayed and delayedb set when the cell switches, because the cell's
* NOR drivers hold their state while both inputs are low.
Nstarve starve vbp vdd vdd pmos_lvt nfin=8              $ 8 fins: one finger of the cell source, 50 uA at tt and I.R constant
Nramp_up ramp yb starve vdd pmos_lvt nfin=3             $ 3 fins: a small drop behind the starved source
Nramp_up_late ramp late starve vdd pmos_lvt nfin=3      $ 3 fins: as the other switch
Nramp_down ramp yb ramp_mid vss nmos_lvt nfin=6         $ 6 fins: the stack clears code 31's load within a few ps
Nramp_down_late ramp_mid late vss vss nmos_lvt nfin=6   $ 6 fins: as the upper device
Chead starve vss {1f*cscale}                            $ 1 fF: its charge gives the ramp about 7 ps of head start at every code

* ramp for delayedb, from y
Nstarveb starveb vbp vdd vdd pmos_lvt nfin=8            $ mirror of the delayed side
Nrampb_up rampb y starveb vdd pmos_lvt nfin=3           $ mirror of the delayed side
Nrampb_up_late rampb lateb starveb vdd pmos_lvt nfin=3  $ mirror of the delayed side
Nrampb_down rampb y rampb_mid vss nmos_lvt nfin=6       $ mirror of the delayed side
Nrampb_down_late rampb_mid lateb vss vss nmos_lvt nfin=6    $ mirror of the delayed side
Cheadb starveb vss {1f*cscale}                          $ mirror of the delayed side

* switched loads, binary weighted
Cbit0 ramp unit0 {0.21f*cscale}                         $ 0.18 fF a unit: about 1 ps at 50 uA
Nbit0 unit0 code0 vss vss nmos_lvt nfin=1 nf=1          $ 1 fin a unit: 0.7 ps time constant with its capacitor
Cbit1 ramp unit1 {0.34f*cscale}                         $ 2 units
Nbit1 unit1 code1 vss vss nmos_lvt nfin=1 nf=1          $ 2 units
Cbit2 ramp unit2 {0.58f*cscale}                         $ 4 units
Nbit2 unit2 code2 vss vss nmos_lvt nfin=1 nf=1          $ 4 units
Cbit3 ramp unit3 {1.06f*cscale}                         $ 8 units
Nbit3 unit3 code3 vss vss nmos_lvt nfin=1 nf=2          $ 8 units
Cbit4 ramp unit4 {2.01f*cscale}                         $ 16 units
Nbit4 unit4 code4 vss vss nmos_lvt nfin=1 nf=4         $ 16 units
Cbitb0 rampb unitb0 {0.21f*cscale}                      $ mirror of the delayed side
Nbitb0 unitb0 code0 vss vss nmos_lvt nfin=1 nf=1        $ mirror of the delayed side
Cbitb1 rampb unitb1 {0.34f*cscale}                      $ mirror of the delayed side
Nbitb1 unitb1 code1 vss vss nmos_lvt nfin=1 nf=1        $ mirror of the delayed side
Cbitb2 rampb unitb2 {0.58f*cscale}                      $ mirror of the delayed side
Nbitb2 unitb2 code2 vss vss nmos_lvt nfin=1 nf=1        $ mirror of the delayed side
Cbitb3 rampb unitb3 {1.06f*cscale}                      $ mirror of the delayed side
Nbitb3 unitb3 code3 vss vss nmos_lvt nfin=1 nf=2        $ mirror of the delayed side
Cbitb4 rampb unitb4 {2.01f*cscale}                      $ mirror of the delayed side
Nbitb4 unitb4 code4 vss vss nmos_lvt nfin=1 nf=4       $ mirror of the delayed side

* square up the ramps
* Each keeper pulls its ramp to the rail once the squarer has begun to switch, so the edge
* regenerates after the crossing and a lone bit still gets a full pulse.
Nkeep ramp square vdd vdd pmos_lvt nfin=1               $ 1 fin: a quarter of the pull-down, which still resets the ramp
Nkeepb rampb squareb vdd vdd pmos_lvt nfin=1            $ mirror of the delayed side
Nsquare_p square ramp vdd vdd pmos_lvt nfin=2           $ 2 fins: light load on the ramp
Nsquare_n square ramp vss vss nmos_lvt nfin=2           $ 2 fins: threshold near half the supply
Nsquareb_p squareb rampb vdd vdd pmos_lvt nfin=2        $ mirror of the delayed side
Nsquareb_n squareb rampb vss vss nmos_lvt nfin=2        $ mirror of the delayed side

* drive the cell
Nout_p delayed square vdd vdd pmos_lvt nfin=5           $ 5 fins: as the select's output, into the cell's 30-fin driver inputs
Nout_n delayed square vss vss nmos_lvt nfin=4           $ 4 fins: equal rise and fall with the pull-up
Noutb_p delayedb squareb vdd vdd pmos_lvt nfin=5        $ mirror of the delayed side
Noutb_n delayedb squareb vss vss nmos_lvt nfin=4        $ mirror of the delayed side

* junction stand-ins
Cj_starve starve vss {0.7f*cscale}                      $ 0.7 fF: 14 fins
Cj_starveb starveb vss {0.7f*cscale}                    $ 0.7 fF: 14 fins
Cj_ramp ramp vss {0.65f*cscale}                         $ 0.65 fF: 13 fins
Cj_rampb rampb vss {0.65f*cscale}                       $ 0.65 fF: 13 fins
Cj_ramp_mid ramp_mid vss {0.6f*cscale}                  $ 0.6 fF: 12 fins
Cj_rampb_mid rampb_mid vss {0.6f*cscale}                $ 0.6 fF: 12 fins
Cj_late_mid late_mid vss {0.1f*cscale}                  $ 0.1 fF: 2 fins
Cj_lateb_mid lateb_mid vss {0.1f*cscale}                $ 0.1 fF: 2 fins
Cj_late late vss {0.2f*cscale}                          $ 0.2 fF: 4 fins
Cj_lateb lateb vss {0.2f*cscale}                        $ 0.2 fF: 4 fins
Cj_unit0 unit0 vss {0.05f*cscale}
Cj_unit1 unit1 vss {0.05f*cscale}
Cj_unit2 unit2 vss {0.05f*cscale}
Cj_unit3 unit3 vss {0.10f*cscale}
Cj_unit4 unit4 vss {0.20f*cscale}
Cj_unitb0 unitb0 vss {0.05f*cscale}
Cj_unitb1 unitb1 vss {0.05f*cscale}
Cj_unitb2 unitb2 vss {0.05f*cscale}
Cj_unitb3 unitb3 vss {0.10f*cscale}
Cj_unitb4 unitb4 vss {0.20f*cscale}
Cj_square square vss {0.2f*cscale}                      $ 0.2 fF: 4 fins
Cj_squareb squareb vss {0.2f*cscale}                    $ 0.2 fF: 4 fins
Cj_delayed delayed vss {0.45f*cscale}                   $ 0.45 fF: 9 fins
Cj_delayedb delayedb vss {0.45f*cscale}                 $ 0.45 fF: 9 fins

* wire loads
Cw_starve starve vss {0.15f*wirex*cscale}
Cw_starveb starveb vss {0.15f*wirex*cscale}
Cw_ramp ramp vss {0.15f*wirex*cscale}
Cw_rampb rampb vss {0.15f*wirex*cscale}
Cw_ramp_mid ramp_mid vss {0.15f*wirex*cscale}
Cw_rampb_mid rampb_mid vss {0.15f*wirex*cscale}
Cw_late_mid late_mid vss {0.15f*wirex*cscale}
Cw_lateb_mid lateb_mid vss {0.15f*wirex*cscale}
Cw_late late vss {0.15f*wirex*cscale}
Cw_lateb lateb vss {0.15f*wirex*cscale}
Cw_unit0 unit0 vss {0.15f*wirex*cscale}
Cw_unit1 unit1 vss {0.15f*wirex*cscale}
Cw_unit2 unit2 vss {0.15f*wirex*cscale}
Cw_unit3 unit3 vss {0.15f*wirex*cscale}
Cw_unit4 unit4 vss {0.15f*wirex*cscale}
Cw_unitb0 unitb0 vss {0.15f*wirex*cscale}
Cw_unitb1 unitb1 vss {0.15f*wirex*cscale}
Cw_unitb2 unitb2 vss {0.15f*wirex*cscale}
Cw_unitb3 unitb3 vss {0.15f*wirex*cscale}
Cw_unitb4 unitb4 vss {0.15f*wirex*cscale}
Cw_square square vss {0.15f*wirex*cscale}
Cw_squareb squareb vss {0.15f*wirex*cscale}
Cw_delayed delayed vss {0.15f*wirex*cscale}
Cw_delayedb delayedb vss {0.15f*wirex*cscale}
.ends tx_dly
