* tx_dly launch delay
.subckt tx_dly y yb code0 code1 code2 code3 code4 vbp delayed delayedb vdd vss

* arm each ramp on its input edge
* A ramp stays armed until the output latch has taken its edge, so a lone bit keeps charging
* after its input returns. armed = not (state or (yb and idle)), idle = not armed.
Narm_high_y arm_top yb vdd vdd pmos_lvt nfin=3          $ 3 fins: arms within a few ps of yb falling
Narm_high_idle arm_top idle vdd vdd pmos_lvt nfin=3     $ 3 fins: holds armed while yb returns
Narm_high_state armed state arm_top vdd pmos_lvt nfin=4 $ 4 fins: series with the pair
Narm_low_y armed yb arm_mid vss nmos_lvt nfin=2         $ 2 fins: stacked with idle
Narm_low_idle arm_mid idle vss vss nmos_lvt nfin=2      $ 2 fins: as the upper device
Narm_low_state armed state vss vss nmos_lvt nfin=2      $ 2 fins: disarms once the latch has the edge
Nidle_p idle armed vdd vdd pmos_lvt nfin=4              $ 4 fins: drives the 14-fin hold, reset and keeper gates
Nidle_n idle armed vss vss nmos_lvt nfin=4              $ 4 fins: as the pull-up
Narmb_high_y armb_top y vdd vdd pmos_lvt nfin=3         $ mirror of the rising side
Narmb_high_idle armb_top idleb vdd vdd pmos_lvt nfin=3  $ mirror of the rising side
Narmb_high_state armedb stateb armb_top vdd pmos_lvt nfin=4 $ mirror of the rising side
Narmb_low_y armedb y armb_mid vss nmos_lvt nfin=2       $ mirror of the rising side
Narmb_low_idle armb_mid idleb vss vss nmos_lvt nfin=2   $ mirror of the rising side
Narmb_low_state armedb stateb vss vss nmos_lvt nfin=2   $ mirror of the rising side
Nidleb_p idleb armedb vdd vdd pmos_lvt nfin=4           $ mirror of the rising side
Nidleb_n idleb armedb vss vss nmos_lvt nfin=4           $ mirror of the rising side

* ramp for the rising edge
* Each ramp starts on the starved current as soon as its input falls and resets at full drive
* once its input has returned and it has crossed or been disarmed. The ramp from yb sets the
* latch below and the one from y resets it, so both output edges carry the same delay.
Nstarve starve vbp vdd vdd pmos_lvt nfin=8              $ 8 fins: one finger of the cell source, 50 uA at tt and I.R constant
Nramp_up ramp yb starve vdd pmos_lvt nfin=6             $ 6 fins: a small drop, so the source stays saturated at the crossing
Nramp_hold ramp idle starve vdd pmos_lvt nfin=4         $ 4 fins: carries the ramp only for a lone bit
Nramp_down ramp yb ramp_mid vss nmos_lvt nfin=8         $ 8 fins: stacked, clears code 31's load in about 30 ps at tt
Nramp_down_idle ramp_mid idle vss vss nmos_lvt nfin=8   $ 8 fins: as the upper device
Nramp_down_crossed ramp_mid crossed vss vss nmos_lvt nfin=8  $ 8 fins: starts the reset at the crossing, before the latch disarms the ramp
Chead starve vss {1f*cscale}                            $ 1 fF: its charge gives the ramp a head start of the same size at every code

* ramp for the falling edge
Nstarveb starveb vbp vdd vdd pmos_lvt nfin=8            $ mirror of the rising side
Nrampb_up rampb y starveb vdd pmos_lvt nfin=6           $ mirror of the rising side
Nrampb_hold rampb idleb starveb vdd pmos_lvt nfin=4     $ mirror of the rising side
Nrampb_down rampb y rampb_mid vss nmos_lvt nfin=8       $ mirror of the rising side
Nrampb_down_idle rampb_mid idleb vss vss nmos_lvt nfin=8    $ mirror of the rising side
Nrampb_down_crossed rampb_mid crossedb vss vss nmos_lvt nfin=8   $ mirror of the rising side
Cheadb starveb vss {1f*cscale}                          $ mirror of the rising side

* switched loads, binary weighted
Cbit0 ramp unit0 {0.234f*cscale}                        $ 0.234 fF: one unit of about 0.9 ps once the unit node's 0.2 fF is in series
Nbit0 unit0 code0 vss vss nmos_lvt nfin=1 nf=1          $ 1 fin: the smallest switch, 1 ps with its capacitor
Cbit1 ramp unit1 {0.379f*cscale}                        $ 2 units through the same 1-fin switch
Nbit1 unit1 code1 vss vss nmos_lvt nfin=1 nf=1          $ 1 fin: 1.5 ps with its capacitor
Cbit2 ramp unit2 {0.646f*cscale}                        $ 4 units
Nbit2 unit2 code2 vss vss nmos_lvt nfin=1 nf=1          $ 1 fin: few fins keep the series junction, and the load left at code 0, small
Cbit3 ramp unit3 {1.18f*cscale}                         $ 8 units
Nbit3 unit3 code3 vss vss nmos_lvt nfin=1 nf=2          $ 2 fins: about 2 ps with its capacitor
Cbit4 ramp unit4 {2.24f*cscale}                         $ 16 units
Nbit4 unit4 code4 vss vss nmos_lvt nfin=1 nf=4          $ 4 fins: about 2 ps with its capacitor
Cbitb0 rampb unitb0 {0.234f*cscale}                      $ mirror of the rising side
Nbitb0 unitb0 code0 vss vss nmos_lvt nfin=1 nf=1        $ mirror of the rising side
Cbitb1 rampb unitb1 {0.379f*cscale}                      $ mirror of the rising side
Nbitb1 unitb1 code1 vss vss nmos_lvt nfin=1 nf=1        $ mirror of the rising side
Cbitb2 rampb unitb2 {0.646f*cscale}                      $ mirror of the rising side
Nbitb2 unitb2 code2 vss vss nmos_lvt nfin=1 nf=1        $ mirror of the rising side
Cbitb3 rampb unitb3 {1.18f*cscale}                      $ mirror of the rising side
Nbitb3 unitb3 code3 vss vss nmos_lvt nfin=1 nf=2        $ mirror of the rising side
Cbitb4 rampb unitb4 {2.24f*cscale}                      $ mirror of the rising side
Nbitb4 unitb4 code4 vss vss nmos_lvt nfin=1 nf=4       $ mirror of the rising side

* square up the ramps
* Each keeper pulls its ramp to the rail once the squarer has begun to switch, so the edge
* regenerates after the crossing. It acts only while the ramp is armed, so it never fights the
* reset.
Nsquare_p square ramp vdd vdd pmos_lvt nfin=3           $ 3 fins: light load on the ramp
Nsquare_n square ramp vss vss nmos_lvt nfin=3           $ 3 fins: threshold near half the supply, which tracks I.R
Nkeep ramp square keep vdd pmos_lvt nfin=2              $ 2 fins: regenerates the crossing
Nkeep_armed keep idle vdd vdd pmos_lvt nfin=2          $ 2 fins: as the keeper
Ncross_p crossed square vdd vdd pmos_lvt nfin=2         $ 2 fins: light load on square
Ncross_n crossed square vss vss nmos_lvt nfin=2         $ 2 fins: as the pull-up
Nsquareb_p squareb rampb vdd vdd pmos_lvt nfin=3        $ mirror of the rising side
Nsquareb_n squareb rampb vss vss nmos_lvt nfin=3        $ mirror of the rising side
Nkeepb rampb squareb keepb vdd pmos_lvt nfin=2          $ mirror of the rising side
Nkeepb_armed keepb idleb vdd vdd pmos_lvt nfin=2        $ mirror of the rising side
Ncrossb_p crossedb squareb vdd vdd pmos_lvt nfin=2      $ mirror of the rising side
Ncrossb_n crossedb squareb vss vss nmos_lvt nfin=2      $ mirror of the rising side

* hold the edge in a NAND latch
* A ramp resets once its input has returned and it has crossed, well before the other ramp can
* cross in normal traffic, so the latch does not see both inputs low.
Nstate_set state square vdd vdd pmos_lvt nfin=3         $ 3 fins: sets the latch within a few ps of the crossing
Nstate_hold state stateb vdd vdd pmos_lvt nfin=3        $ 3 fins: as the set device
Nstate_reset state square state_mid vss nmos_lvt nfin=4     $ 4 fins: stacked, about as fast as the set device
Nstate_stack state_mid stateb vss vss nmos_lvt nfin=4   $ 4 fins: as the upper device
Nstateb_set stateb squareb vdd vdd pmos_lvt nfin=3      $ mirror of state
Nstateb_hold stateb state vdd vdd pmos_lvt nfin=3       $ mirror of state
Nstateb_reset stateb squareb stateb_mid vss nmos_lvt nfin=4 $ mirror of state
Nstateb_stack stateb_mid state vss vss nmos_lvt nfin=4  $ mirror of state

* force the other latch node at the crossing
* Without these the second node follows the first by a NAND delay, 18 ps at ss_hot, and a lone
* bit's outputs overlap too little for the cell's drivers there.
Nstate_force state crossedb vss vss nmos_lvt nfin=4     $ 4 fins: pulls state down as stateb is set
Nstateb_force stateb crossed vss vss nmos_lvt nfin=4    $ 4 fins: mirror of state

* drive the cell
Nout_p delayed stateb vdd vdd pmos_lvt nfin=5           $ 5 fins: as the select's output, into the cell's 30-fin driver inputs
Nout_n delayed stateb vss vss nmos_lvt nfin=4           $ 4 fins: equal rise and fall with the pull-up
Noutb_p delayedb state vdd vdd pmos_lvt nfin=5          $ mirror of delayed
Noutb_n delayedb state vss vss nmos_lvt nfin=4          $ mirror of delayed

* junction stand-ins
Cj_arm_top arm_top vss {0.5f*cscale}                    $ 0.5 fF: 10 fins
Cj_armb_top armb_top vss {0.5f*cscale}                  $ 0.5 fF: 10 fins
Cj_armed armed vss {0.4f*cscale}                        $ 0.4 fF: 8 fins
Cj_armedb armedb vss {0.4f*cscale}                      $ 0.4 fF: 8 fins
Cj_ramp_mid ramp_mid vss {1.2f*cscale}                  $ 1.2 fF: 24 fins
Cj_rampb_mid rampb_mid vss {1.2f*cscale}                $ 1.2 fF: 24 fins
Cj_arm_mid arm_mid vss {0.2f*cscale}                    $ 0.2 fF: 4 fins
Cj_armb_mid armb_mid vss {0.2f*cscale}                  $ 0.2 fF: 4 fins
Cj_keep keep vss {0.2f*cscale}                          $ 0.2 fF: 4 fins
Cj_crossed crossed vss {0.2f*cscale}                    $ 0.2 fF: 4 fins
Cj_crossedb crossedb vss {0.2f*cscale}                  $ 0.2 fF: 4 fins
Cj_keepb keepb vss {0.2f*cscale}                        $ 0.2 fF: 4 fins
Cj_idle idle vss {0.4f*cscale}                          $ 0.4 fF: 8 fins
Cj_idleb idleb vss {0.4f*cscale}                        $ 0.4 fF: 8 fins
Cj_starve starve vss {0.9f*cscale}                      $ 0.9 fF: 18 fins
Cj_starveb starveb vss {0.9f*cscale}                    $ 0.9 fF: 18 fins
Cj_ramp ramp vss {1.0f*cscale}                          $ 1.0 fF: 20 fins
Cj_rampb rampb vss {1.0f*cscale}                        $ 1.0 fF: 20 fins
Cj_unit0 unit0 vss {0.05f*cscale}                       $ 0.05 fF: 1 fin
Cj_unit1 unit1 vss {0.05f*cscale}                       $ 0.05 fF: 1 fin
Cj_unit2 unit2 vss {0.05f*cscale}                       $ 0.05 fF: 1 fin
Cj_unit3 unit3 vss {0.10f*cscale}                       $ 0.1 fF: 2 fins
Cj_unit4 unit4 vss {0.20f*cscale}                       $ 0.2 fF: 4 fins
Cj_unitb0 unitb0 vss {0.05f*cscale}                     $ 0.05 fF: 1 fin
Cj_unitb1 unitb1 vss {0.05f*cscale}                     $ 0.05 fF: 1 fin
Cj_unitb2 unitb2 vss {0.05f*cscale}                     $ 0.05 fF: 1 fin
Cj_unitb3 unitb3 vss {0.10f*cscale}                     $ 0.1 fF: 2 fins
Cj_unitb4 unitb4 vss {0.20f*cscale}                     $ 0.2 fF: 4 fins
Cj_square square vss {0.35f*cscale}                     $ 0.35 fF: 6 fins and the keeper gate
Cj_squareb squareb vss {0.35f*cscale}                   $ 0.35 fF: 6 fins and the keeper gate
Cj_state state vss {0.7f*cscale}                        $ 0.7 fF: 14 fins
Cj_stateb stateb vss {0.7f*cscale}                      $ 0.7 fF: 14 fins
Cj_state_mid state_mid vss {0.4f*cscale}                $ 0.4 fF: 8 fins
Cj_stateb_mid stateb_mid vss {0.4f*cscale}              $ 0.4 fF: 8 fins
Cj_delayed delayed vss {0.45f*cscale}                   $ 0.45 fF: 9 fins
Cj_delayedb delayedb vss {0.45f*cscale}                 $ 0.45 fF: 9 fins

* wire loads
Cw_arm_top arm_top vss {0.15f*wirex*cscale}
Cw_armb_top armb_top vss {0.15f*wirex*cscale}
Cw_armed armed vss {0.15f*wirex*cscale}
Cw_armedb armedb vss {0.15f*wirex*cscale}
Cw_arm_mid arm_mid vss {0.15f*wirex*cscale}
Cw_armb_mid armb_mid vss {0.15f*wirex*cscale}
Cw_keep keep vss {0.15f*wirex*cscale}
Cw_crossed crossed vss {0.15f*wirex*cscale}
Cw_crossedb crossedb vss {0.15f*wirex*cscale}
Cw_keepb keepb vss {0.15f*wirex*cscale}
Cw_idle idle vss {0.15f*wirex*cscale}
Cw_idleb idleb vss {0.15f*wirex*cscale}
Cw_starve starve vss {0.15f*wirex*cscale}
Cw_starveb starveb vss {0.15f*wirex*cscale}
Cw_ramp ramp vss {0.15f*wirex*cscale}
Cw_rampb rampb vss {0.15f*wirex*cscale}
Cw_ramp_mid ramp_mid vss {0.15f*wirex*cscale}
Cw_rampb_mid rampb_mid vss {0.15f*wirex*cscale}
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
Cw_state state vss {0.15f*wirex*cscale}
Cw_stateb stateb vss {0.15f*wirex*cscale}
Cw_state_mid state_mid vss {0.15f*wirex*cscale}
Cw_stateb_mid stateb_mid vss {0.15f*wirex*cscale}
Cw_delayed delayed vss {0.15f*wirex*cscale}
Cw_delayedb delayedb vss {0.15f*wirex*cscale}
.ends tx_dly
