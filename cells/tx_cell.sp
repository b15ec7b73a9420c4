* tx_cell current-steering unit
.subckt tx_cell y yb line dump vbp vdd vss

* drive the switch gates
* Each gate is a NOR with the other gate as its second input, so a switch turns off only after
* its partner is nearly on. The pair crosses low, the common node stays put and the source never starves.
Nline_up_y gate_line_mid y vdd vdd pmos_lvt nfin=20     $ 20 fins: stacked pull-up, rise about as fast as the fall
Nline_up_g gate_line gate_dump gate_line_mid vdd pmos_lvt nfin=20   $ 20 fins: second device of the stack
Nline_down_y gate_line y vss vss nmos_lvt nfin=10       $ 10 fins: 128-fin switch gate falls in about 5 ps
Nline_down_g gate_line gate_dump vss vss nmos_lvt nfin=2    $ 2 fins: holds the gate low, no speed needed
Ndump_up_y gate_dump_mid yb vdd vdd pmos_lvt nfin=20    $ 20 fins: matches the line side
Ndump_up_g gate_dump gate_line gate_dump_mid vdd pmos_lvt nfin=20   $ 20 fins: matches the line side
Ndump_down_y gate_dump yb vss vss nmos_lvt nfin=10      $ 10 fins: matches the line side
Ndump_down_g gate_dump gate_line vss vss nmos_lvt nfin=2    $ 2 fins: matches the line side

* source and switch pair
Nsource common vbp vdd vdd pmos_lvt nfin=8 nf=20        $ 160 fins: stays saturated at 1.25 mA (rscale 0.8) on 0.665 V at 105 C
Nswitch_line line gate_line common vdd pmos_lvt nfin=8 nf=16    $ 128 fins: low gate drive leaves the source its headroom, saturated up to a 0.25 V line
Nswitch_dump dump gate_dump common vdd pmos_lvt nfin=8 nf=16    $ 128 fins: matches the line switch

* cancel the gate kick
* Each gate couples into its own drain through the switch overlap. The opposite gate moves the
* other way, so a small capacitor from it cancels most of the kick.
Cneutral_line gate_dump line {2.1f*cscale}              $ 2.1 fF: about 70 % of the 128-fin overlap, more slows the edge
Cneutral_dump gate_line dump {2.1f*cscale}              $ 2.1 fF: matches the line side

* junction stand-ins
Cj_gate_line gate_line vss {1.6f*cscale}                $ 1.6 fF: 32 driver fins
Cj_gate_line_mid gate_line_mid vss {1.0f*cscale}        $ 1.0 fF: 20 fins
Cj_gate_dump gate_dump vss {1.6f*cscale}                $ 1.6 fF: 32 driver fins
Cj_gate_dump_mid gate_dump_mid vss {1.0f*cscale}        $ 1.0 fF: 20 fins
Cj_common common vss {20.8f*cscale}                     $ 20.8 fF: 416 source and switch fins
Cj_line line vss {6.4f*cscale}                          $ 6.4 fF: 128 switch fins
Cj_dump dump vss {6.4f*cscale}                          $ 6.4 fF: 128 switch fins

* wire loads
Cw_gate_line gate_line vss {0.15f*wirex*cscale}
Cw_gate_dump gate_dump vss {0.15f*wirex*cscale}
Cw_common common vss {0.15f*wirex*cscale}
Cw_gate_line_mid gate_line_mid vss {0.15f*wirex*cscale}
Cw_gate_dump_mid gate_dump_mid vss {0.15f*wirex*cscale}
.ends tx_cell
