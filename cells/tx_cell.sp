* tx_cell current-steering unit
.subckt tx_cell y yb line dump vbp vdd vss

* gate drivers
* The pull-downs are three times the pull-ups so that the switch gates cross low and one switch is
* always on, to avoid starving the source (a starved source glitches the line when it recovers).
* 2 fins: slow rise sets the low crossing
Ndrive_line_p gate_line y vdd vdd pmos_lvt nfin=2
* 6 fins: 96-fin switch gate falls in about 5 ps
Ndrive_line_n gate_line y vss vss nmos_lvt nfin=6
* 2 fins: matches the line side
Ndrive_dump_p gate_dump yb vdd vdd pmos_lvt nfin=2
* 6 fins: matches the line side
Ndrive_dump_n gate_dump yb vss vss nmos_lvt nfin=6

* source and switch pair
* 96 fins: 1.0 mA at vbp 0.24 V with 0.26 V across it
Nsource common vbp vdd vdd pmos_lvt nfin=8 nf=12
* 96 fins: 1.0 mA at 0.44 V gate drive, saturated up to a 0.25 V line, so it also cascodes the source
Nswitch_line line gate_line common vdd pmos_lvt nfin=8 nf=12
* 96 fins: matches the line switch
Nswitch_dump dump gate_dump common vdd pmos_lvt nfin=8 nf=12

* junction stand-ins
* 0.4 fF: 8 driver fins, 0.05 fF each
Cj_gate_line gate_line vss {0.4f*cscale}
* 0.4 fF: 8 driver fins
Cj_gate_dump gate_dump vss {0.4f*cscale}
* 14.4 fF: 288 source and switch fins
Cj_common common vss {14.4f*cscale}
* 4.8 fF: 96 switch fins
Cj_line line vss {4.8f*cscale}
* 4.8 fF: 96 switch fins
Cj_dump dump vss {4.8f*cscale}

* wire loads
Cw_gate_line gate_line vss {0.15f*wirex*cscale}
Cw_gate_dump gate_dump vss {0.15f*wirex*cscale}
Cw_common common vss {0.15f*wirex*cscale}
.ends tx_cell
