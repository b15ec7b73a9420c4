* rx_dlyunit switched load unit

.subckt rx_dlyunit a en vdd vss units=1

* switch and unit load
Nswitch a en node vss nmos_lvt nfin=1 nf={units} $ 1 fin a unit: about 5.3 kOhm on at 0.15 V, so the unit charges within a stage time constant
Cunit node vss {0.4f*units*cscale} $ 0.4 fF a unit: 1.1 ps per unit behind the 1.8 kOhm stage load and the switch

Cjunction_a a vss {0.05f*units*cscale} $ junction stand-in, 1 fin a unit
Cjunction_node node vss {0.05f*units*cscale} $ junction stand-in, 1 fin a unit
Cw_node node vss {0.15f*wirex*cscale}

.ends rx_dlyunit
