* rx_slicer double-tail comparator
.subckt rx_slicer inp inn ck trimp trimn q qb vdd vss

* clock phases
Nckbp ckb ck vdd vdd pmos_lvt nfin=4 $ 4 fins: the rising edge only starts reset
Nckbn ckb ck vss vss nmos_lvt nfin=10 $ 10 fins: the falling edge opens the tail, keep it under 5 ps
Nckdp ckd ckb vdd vdd pmos_lvt nfin=8 $ 8 fins: latch tail follows the input tail by one gate
Nckdn ckd ckb vss vss nmos_lvt nfin=8 $ 8 fins: drives 24 fins of latch tail and reset

* input stage
Ntail tail ckb vdd vdd pmos_lvt nfin=12 $ 12 fins: fastest decision for the power, larger was slower
Ninp dp inp tail vdd pmos_lvt nfin=12 $ 12 fins: 5 mV pair sigma, under 1 fF per input
Ninn dn inn tail vdd pmos_lvt nfin=12 $ 12 fins: matches Ninp
Ntrimp dp trimp tail vdd pmos_lvt nfin=4 $ 4 fins: gain 0.3 of the input pair, so 4.8 mV per code from rx_trim is about 1.7 mV here
Ntrimn dn trimn tail vdd pmos_lvt nfin=4 $ 4 fins: matches Ntrimp
Nresdp dp ckb vss vss nmos_lvt nfin=4 $ 4 fins: empties dp and the trim pair drain within the low phase at ss_hot
Nresdn dn ckb vss vss nmos_lvt nfin=4 $ 4 fins: matches Nresdp

* latch stage
Nswp lp dp vdd vdd pmos_lvt nfin=6 $ 6 fins: holds lp high against the latch until dp rises
Nswn ln dn vdd vdd pmos_lvt nfin=6 $ 6 fins: matches Nswp
Nlpp lp ln vdd vdd pmos_lvt nfin=3 $ 3 fins: restores the winning side
Nlnp ln lp vdd vdd pmos_lvt nfin=3 $ 3 fins: matches Nlpp
Nlpn lp ln ltail vss nmos_lvt nfin=10 $ 10 fins: regeneration time constant near 3 ps
Nlnn ln lp ltail vss nmos_lvt nfin=10 $ 10 fins: matches Nlpn
Nlrp lp ckd vdd vdd pmos_lvt nfin=4 $ 4 fins: resets lp directly, since lp waiting for dp to fall is late at ss_hot
Nlrn ln ckd vdd vdd pmos_lvt nfin=4 $ 4 fins: matches Nlrp
Nltail ltail ckd vss vss nmos_lvt nfin=20 $ 20 fins: keeps ltail near ground while both sides pull

* isolate the latch from the output state
Nlpbp lpb lp vdd vdd pmos_lvt nfin=3 $ 3 fins: equal light load on both latch nodes
Nlpbn lpb lp vss vss nmos_lvt nfin=3 $ 3 fins: matches Nlpbp
Nlnbp lnb ln vdd vdd pmos_lvt nfin=3 $ 3 fins: matches Nlpbp
Nlnbn lnb ln vss vss nmos_lvt nfin=3 $ 3 fins: matches Nlpbp

* hold the decision for a full period
Nqup q ln vdd vdd pmos_lvt nfin=5 $ 5 fins: overrides the keeper within 5 ps
Nqdn q lpb vss vss nmos_lvt nfin=5 $ 5 fins: matches Nqup
Nqbup qb lp vdd vdd pmos_lvt nfin=5 $ 5 fins: matches Nqup
Nqbdn qb lnb vss vss nmos_lvt nfin=5 $ 5 fins: matches Nqup
Nkqp q qb vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper, weak so the drivers win
Nkqn q qb vss vss nmos_lvt nfin=1 $ 1 fin: keeper
Nkqbp qb q vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper
Nkqbn qb q vss vss nmos_lvt nfin=1 $ 1 fin: keeper

* junction stand-ins at 0.05 fF per fin on each drain or internal source
Cjckb ckb vss {0.7f*cscale} $ 14 fins
Cjckd ckd vss {0.8f*cscale} $ 16 fins
Cjtail tail vss {2.2f*cscale} $ 44 fins
Cjdp dp vss {1.0f*cscale} $ 20 fins
Cjdn dn vss {1.0f*cscale} $ 20 fins
Cjlp lp vss {1.15f*cscale} $ 23 fins
Cjln ln vss {1.15f*cscale} $ 23 fins
Cjltail ltail vss {2.0f*cscale} $ 40 fins
Cjlpb lpb vss {0.3f*cscale} $ 6 fins
Cjlnb lnb vss {0.3f*cscale} $ 6 fins
Cjq q vss {0.6f*cscale} $ 12 fins
Cjqb qb vss {0.6f*cscale} $ 12 fins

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
