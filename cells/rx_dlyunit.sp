* rx_dlyunit switched load unit

.subckt rx_dlyunit a en vdd vss units=1

* unit load, switched at its ground end
Cunit a node {2.5f*units*cscale} $ 2.5 fF a unit: about 1.1 ps at tt and 1.3 ps at ss behind a diode node
Nswitch node en vss vss nmos_lvt nfin=4 nf={units} $ 4 fins a unit: about 1 kOhm at full gate drive, so the unit loads the node up to 30 GHz

Cjunction_node node vss {0.2f*units*cscale} $ junction stand-in, 4 fins a unit
Cw_node node vss {0.15f*wirex*cscale}

.ends rx_dlyunit
