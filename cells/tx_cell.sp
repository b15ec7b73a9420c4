* tx_cell current-steering unit
.subckt tx_cell y yb line dump vbp vdd vss fingers=20 drive=19

* drive the switch gates
* Each gate is a NOR with the other gate as its second input, so a switch turns off only after
* its partner is nearly on. The pair crosses low, the common node stays put and the source never starves.
* drive is the pull-down's fin count, about 10 for every 128 switch fins, so every cell's gate moves alike.
Nline_up_y gate_line_mid y vdd vdd pmos_lvt nfin={2*drive}     $ twice the pull-down: stacked pull-up, rise about as fast as the fall
Nline_up_g gate_line gate_dump gate_line_mid vdd pmos_lvt nfin={2*drive}   $ second device of the stack
Nline_down_y gate_line y vss vss nmos_lvt nfin={drive}          $ switch gate falls in about 5 ps
Nline_down_g gate_line gate_dump vss vss nmos_lvt nfin=2        $ 2 fins: holds the gate low, no speed needed
Ndump_up_y gate_dump_mid yb vdd vdd pmos_lvt nfin={2*drive}     $ matches the line side
Ndump_up_g gate_dump gate_line gate_dump_mid vdd pmos_lvt nfin={2*drive}   $ matches the line side
Ndump_down_y gate_dump yb vss vss nmos_lvt nfin={drive}         $ matches the line side
Ndump_down_g gate_dump gate_line vss vss nmos_lvt nfin=2        $ matches the line side

* source and switch pair
* Each 8-fin source finger has a 12-fin finger of each switch, as the replica in tx_bias has, so every
* cell's common node sits where the replica's does and its current is fingers times the replica's.
Nsource common vbp vdd vdd pmos_lvt nfin=8 nf={fingers}         $ 8-fin fingers: the replica's finger, 25 uA of IU each at tt
Nswitch_line line gate_line common vdd pmos_lvt nfin=12 nf={fingers}   $ 12-fin fingers: the source keeps 0.26 V at a 0.17 V line peak at ss_hot, out of triode
Nswitch_dump dump gate_dump common vdd pmos_lvt nfin=12 nf={fingers}   $ matches the line switch

* cancel the gate kick
* Each gate couples into its own drain through the switch overlap. The opposite gate moves the
* other way, so a small capacitor from it cancels most of the kick.
Cneutral_line gate_dump line {0.2f*fingers*cscale}              $ 0.2 fF a finger: about 70 % of the switch overlap, more slows the edge
Cneutral_dump gate_line dump {0.2f*fingers*cscale}              $ matches the line side

* junction stand-ins
* 0.05 fF a fin
Cj_gate_line gate_line vss {0.05f*(3*drive+2)*cscale}
Cj_gate_line_mid gate_line_mid vss {0.1f*drive*cscale}
Cj_gate_dump gate_dump vss {0.05f*(3*drive+2)*cscale}
Cj_gate_dump_mid gate_dump_mid vss {0.1f*drive*cscale}
Cj_common common vss {1.6f*fingers*cscale}
Cj_line line vss {0.6f*fingers*cscale}
Cj_dump dump vss {0.6f*fingers*cscale}

* wire loads
Cw_gate_line gate_line vss {0.15f*wirex*cscale}
Cw_gate_dump gate_dump vss {0.15f*wirex*cscale}
Cw_common common vss {0.15f*wirex*cscale}
Cw_gate_line_mid gate_line_mid vss {0.15f*wirex*cscale}
Cw_gate_dump_mid gate_dump_mid vss {0.15f*wirex*cscale}
.ends tx_cell
