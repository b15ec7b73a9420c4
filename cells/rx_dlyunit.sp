* rx_dlyunit switched load unit

.subckt rx_dlyunit a en vdd vss

* switch and unit load
* 1 fins: about 5.3 kOhm on at 0.15 V, below the stage load so the unit charges within a stage time constant
Nswitch a en node vss nmos_lvt nfin=1 nf=1
* 0.4 fF: about 1 ps of delay behind the stage load and the switch
Cunit node vss {0.4f*cscale}

* drain stand-ins, 0.05 fF per fin of Nswitch on each side
Cjunction_a a vss {0.05f*cscale}
Cjunction_node node vss {0.05f*cscale}
Cw_node node vss {0.15f*wirex*cscale}

.ends rx_dlyunit
