* rx_slicer double-tail comparator
.subckt rx_slicer inp inn ck trimp trimn q qb vdd vss

* clock phases
Nckbp ckb ck vdd vdd pmos_lvt nfin=4 $ 4 fins: the rising edge only starts reset
Nckbn ckb ck vss vss nmos_lvt nfin=10 $ 10 fins: the falling edge opens the tail, keep it under 5 ps
Nckdp ckd ckb vdd vdd pmos_lvt nfin=8 $ 8 fins: latch tail follows the input tail by one gate
Nckdn ckd ckb vss vss nmos_lvt nfin=8 $ 8 fins: drives 63 fins of latch tail and reset

* input stage
Ntail tail ckb vdd vdd pmos_lvt nfin=12 $ 12 fins: fastest decision for the power, larger was slower
Ninp dp inp tail vdd pmos_lvt nfin=12 $ 12 fins: 5 mV pair sigma, under 1 fF per input
Ninn dn inn tail vdd pmos_lvt nfin=12 $ 12 fins: matches Ninp
Ntrimp dp trimp tail vdd pmos_lvt nfin=4 $ 4 fins: gain 0.3 of the input pair, so 5.0 mV per code from rx_trim is about 1.8 mV here
Ntrimn dn trimn tail vdd pmos_lvt nfin=4 $ 4 fins: matches Ntrimp
Nresdp dp ckb vss vss nmos_lvt nfin=5 $ 5 fins: empties dp again after the latch's reset kicks it through Nswp, before ck rises at ss_hot
Nresdn dn ckb vss vss nmos_lvt nfin=5 $ 5 fins: matches Nresdp

* latch stage
Nswp lp dp vdd vdd pmos_lvt nfin=8 $ 8 fins: holds lp high against the latch until dp rises, and hands the latch the input stage's difference
Nswn ln dn vdd vdd pmos_lvt nfin=8 $ 8 fins: matches Nswp
Nlpp lp ln vdd vdd pmos_lvt nfin=3 $ 3 fins: restores the winning side
Nlnp ln lp vdd vdd pmos_lvt nfin=3 $ 3 fins: matches Nlpp
Nlpn lp ln ltail vss nmos_lvt nfin=14 $ 14 fins: pulls the latch nodes down as soon as the switches release
Nlnn ln lp ltail vss nmos_lvt nfin=14 $ 14 fins: matches Nlpn
Nlrp lp ckd vdd vdd pmos_lvt nfin=9 $ 9 fins: finishes the reset before ck rises at ss_hot with doubled wire loads
Nlrn ln ckd vdd vdd pmos_lvt nfin=9 $ 9 fins: matches Nlrp
Nltail ltail ckd vss vss nmos_lvt nfin=45 $ 45 fins: keeps ltail near ground while both sides pull

* isolate the latch from the output state
Nlpbp lpb lp vdd vdd pmos_lvt nfin=5 $ 5 fins: trip point above vdd/2, so lpb rises as soon as lp falls
Nlpbn lpb lp vss vss nmos_lvt nfin=3 $ 3 fins: with Nlpbp, a light load on the latch node
Nlnbp lnb ln vdd vdd pmos_lvt nfin=5 $ 5 fins: matches Nlpbp
Nlnbn lnb ln vss vss nmos_lvt nfin=3 $ 3 fins: matches Nlpbn

* hold the decision for a full period
Nqup q ln vdd vdd pmos_lvt nfin=7 $ 7 fins: overrides the keeper within 5 ps
Nqdn q lpb vss vss nmos_lvt nfin=5 $ 5 fins: enough behind the skewed inverter, and a light load on lpb
Nqbup qb lp vdd vdd pmos_lvt nfin=7 $ 7 fins: matches Nqup
Nqbdn qb lnb vss vss nmos_lvt nfin=5 $ 5 fins: matches Nqdn
Nkqp q qb vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper, weak so the drivers win
Nkqn q qb vss vss nmos_lvt nfin=1 $ 1 fin: keeper
Nkqbp qb q vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper
Nkqbn qb q vss vss nmos_lvt nfin=1 $ 1 fin: keeper

* junction stand-ins at 0.05 fF per fin on each drain or internal source
Cjckb ckb vss {0.7f*cscale} $ 14 fins
Cjckd ckd vss {0.8f*cscale} $ 16 fins
Cjtail tail vss {2.2f*cscale} $ 44 fins
Cjdp dp vss {1.05f*cscale} $ 21 fins
Cjdn dn vss {1.05f*cscale} $ 21 fins
Cjlp lp vss {1.7f*cscale} $ 34 fins
Cjln ln vss {1.7f*cscale} $ 34 fins
Cjltail ltail vss {3.65f*cscale} $ 73 fins
Cjlpb lpb vss {0.4f*cscale} $ 8 fins
Cjlnb lnb vss {0.4f*cscale} $ 8 fins
Cjq q vss {0.7f*cscale} $ 14 fins
Cjqb qb vss {0.7f*cscale} $ 14 fins

* wire loads
Cwckb ckb vss {0.15f*wirex*cscale} $ local wire estimate
Cwckd ckd vss {0.15f*wirex*cscale} $ local wire estimate
Cwtail tail vss {0.15f*wirex*cscale} $ local wire estimate
Cwdp dp vss {0.15f*wirex*cscale} $ local wire estimate
Cwdn dn vss {0.15f*wirex*cscale} $ local wire estimate
Cwlp lp vss {0.15f*wirex*cscale} $ local wire estimate
Cwln ln vss {0.15f*wirex*cscale} $ local wire estimate
Cwltail ltail vss {0.15f*wirex*cscale} $ local wire estimate
Cwlpb lpb vss {0.15f*wirex*cscale} $ local wire estimate
Cwlnb lnb vss {0.15f*wirex*cscale} $ local wire estimate
Cwq q vss {0.15f*wirex*cscale} $ local wire estimate
Cwqb qb vss {0.15f*wirex*cscale} $ local wire estimate
.ends rx_slicer
