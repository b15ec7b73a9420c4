* rx_c2c clock converter and driver
.subckt rx_c2c inp inn ck ckb vdd vss

* tail bias, I*R constant
Nbias vb vb vdd vdd pmos_lvt nfin=4 $ 4 fins: diode for the tail mirrors
Rbias vb vss {1.5k*rscale} $ 1.5 kOhm: 0.09 mA, scaling as 1/rscale so tail current times load holds

* first gain stage
Ntail1 t1 vb vdd vdd pmos_lvt nfin=24 $ 24 fins: 0.22 mA with only 0.1 V across it
N1p o1n inp t1 vdd pmos_lvt nfin=24 $ 24 fins: low current density leaves the tail some headroom
N1n o1p inn t1 vdd pmos_lvt nfin=24 $ 24 fins: matches N1p
R1p o1p vss {2k*rscale} $ 2 kOhm: common mode 0.22 V for the second pair, pole above 30 GHz
R1n o1n vss {2k*rscale} $ matches R1p

* second gain stage
Ntail2 t2 vb vdd vdd pmos_lvt nfin=24 $ 24 fins: same as Ntail1
N2p o2n o1p t2 vdd pmos_lvt nfin=24 $ 24 fins: same as N1p
N2n o2p o1n t2 vdd pmos_lvt nfin=24 $ 24 fins: matches N2p
R2p o2p vss {2k*rscale} $ same as R1p
R2n o2n vss {2k*rscale} $ matches R2p

* AC coupling into self-biased inverters, so the CML level cannot move the duty cycle
Ccp o2p ap {10f*cscale} $ 10 fF: about ten times the inverter input
Ccn o2n an {10f*cscale} $ matches Ccp
Rfp apb ap {100k*rscale} $ 100 kOhm: coupling corner near 0.2 GHz, settles in about 3 ns
Rfn anb an {100k*rscale} $ matches Rfp
Nip apb ap vdd vdd pmos_lvt nfin=16 $ 16 fins: drives the output stage at fanout 2
Nin apb ap vss vss nmos_lvt nfin=16 $ 16 fins: equal to Nip, trip point near vdd/2
Nibp anb an vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Nip
Nibn anb an vss vss nmos_lvt nfin=16 $ 16 fins: matches Nin

* clock drivers
Nckp ck apb vdd vdd pmos_lvt nfin=32 $ 32 fins: four slicer clock inputs plus 4 fF of route
Nckn ck apb vss vss nmos_lvt nfin=32 $ 32 fins: equal to Nckp for equal edges
Nckbp ckb anb vdd vdd pmos_lvt nfin=32 $ 32 fins: matches Nckp
Nckbn ckb anb vss vss nmos_lvt nfin=32 $ 32 fins: matches Nckn

* tie ck and ckb together weakly so their high times follow the differential input, not the P to N ratio
Nxckp ck ckb vdd vdd pmos_lvt nfin=4 $ 4 fins: an eighth of the driver, costs about 1 ps
Nxckn ck ckb vss vss nmos_lvt nfin=4 $ 4 fins: matches Nxckp
Nxckbp ckb ck vdd vdd pmos_lvt nfin=4 $ 4 fins: matches Nxckp
Nxckbn ckb ck vss vss nmos_lvt nfin=4 $ 4 fins: matches Nxckp

* junction stand-ins at 0.05 fF per fin on each drain or internal source
Cjvb vb vss {0.2f*cscale} $ 4 fins
Cjt1 t1 vss {3.6f*cscale} $ 72 fins
Cjt2 t2 vss {3.6f*cscale} $ 72 fins
Cjo1p o1p vss {1.2f*cscale} $ 24 fins
Cjo1n o1n vss {1.2f*cscale} $ 24 fins
Cjo2p o2p vss {1.2f*cscale} $ 24 fins
Cjo2n o2n vss {1.2f*cscale} $ 24 fins
Cjapb apb vss {1.6f*cscale} $ 32 fins
Cjanb anb vss {1.6f*cscale} $ 32 fins
Cjck ck vss {3.6f*cscale} $ 72 fins
Cjckb ckb vss {3.6f*cscale} $ 72 fins

* wire loads
Cwvb vb vss {0.15f*wirex*cscale} $ local wire estimate
Cwt1 t1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwt2 t2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwo1p o1p vss {0.15f*wirex*cscale} $ local wire estimate
Cwo1n o1n vss {0.15f*wirex*cscale} $ local wire estimate
Cwo2p o2p vss {0.15f*wirex*cscale} $ local wire estimate
Cwo2n o2n vss {0.15f*wirex*cscale} $ local wire estimate
Cwap ap vss {0.15f*wirex*cscale} $ local wire estimate
Cwan an vss {0.15f*wirex*cscale} $ local wire estimate
Cwapb apb vss {0.15f*wirex*cscale} $ local wire estimate
Cwanb anb vss {0.15f*wirex*cscale} $ local wire estimate
Cwck ck vss {0.15f*wirex*cscale} $ local wire estimate
Cwckb ckb vss {0.15f*wirex*cscale} $ local wire estimate
.ends rx_c2c
