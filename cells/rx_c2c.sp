* rx_c2c clock converter and driver
.subckt rx_c2c inp inn duty0 duty1 duty2 duty3 ck ckb vdd vss

* constant-gm bias, as in rx_linebuf
Nbias1 nbias nbias vss vss nmos_lvt nfin=4 nf=4 $ 16 fins: reference diode, the density of rx_linebuf's bias
Nbias2 pbias nbias rbias vss nmos_lvt nfin=4 nf=16 $ 64 fins: four times Nbias1, the ln(4) of the constant-gm loop
Rbias rbias vss {2.2k*rscale} $ 2.2 kOhm: 24 uA at tt, 17 uA at ff_cold and 41 uA at ss_hot
Nbias3 pbias pbias vdd vdd pmos_lvt nfin=5 nf=4 l=42n $ 20 fins: PMOS diode of the loop
Nbias4 nbias pbias vdd vdd pmos_lvt nfin=5 nf=4 l=42n $ 20 fins: matches Nbias3
Rstart vdd nbias {2meg*rscale} $ 2 MOhm: start-up leak, under 2 % of the bias current, removes the zero-current state

* current limits of the gain stages
* Each limit is shared by the two phases of its stage. The constant-gm current rises as the devices
* slow, so the limits hold the fast corners near the slow ones' speed and act less on the slow ones.
* At ss they have only 29 to 69 mV across them, which is intended.
Nt1p t1p pbias vdd vdd pmos_lvt nfin=5 nf=28 l=42n $ 140 fins: seven times Nbias3
Nt1n t1n nbias vss vss nmos_lvt nfin=4 nf=28 $ 112 fins: seven times Nbias1
Nt2p t2p pbias vdd vdd pmos_lvt nfin=5 nf=37 l=42n $ 185 fins: the 48-fin stage loads it at tt and ff_cold
Nt2n t2n nbias vss vss nmos_lvt nfin=4 nf=37 $ 148 fins: scaled with the second stage

* AC coupling, so the clock buffer's output level cannot bound this stage
Ccp inp ap {20f*cscale} $ 20 fF: several times the first stage's input with its Miller share
Ccn inn an {20f*cscale} $ matches Ccp

* first gain stage, self-biased at its trip point
Rf1p a1p ap {50k*rscale} $ 50 kOhm: holds the input at the trip point
Rf1n a1n an {50k*rscale} $ matches Rf1p
N1pp a1p ap t1p vdd pmos_lvt nfin=48 $ 48 fins: loads the limits more, so tt and ff slow toward ss_hot while ss_hot keeps its speed
N1pn a1p ap t1n vss nmos_lvt nfin=48 $ 48 fins: equal to N1pp, trip point near vdd/2
N1np a1n an t1p vdd pmos_lvt nfin=48 $ matches N1pp
N1nn a1n an t1n vss nmos_lvt nfin=48 $ matches N1pn

* common-mode loads on the first stage
* Each input side is a single-ended inverter, so any common-mode part of the tone would move ck
* against ckb. Diode-connected inverters load the common mode, and cross-coupled ones of the same
* size cancel their load on the difference.
Ndpp a1p a1p vdd vdd pmos_lvt nfin=6 $ 6 fins: a quarter of the stage, holds the common-mode gain near 1
Ndpn a1p a1p vss vss nmos_lvt nfin=6 $ 6 fins: equal to Ndpp
Ndnp a1n a1n vdd vdd pmos_lvt nfin=6 $ matches Ndpp
Ndnn a1n a1n vss vss nmos_lvt nfin=6 $ matches Ndpn
Nxpp a1p a1n vdd vdd pmos_lvt nfin=6 $ 6 fins: equal to the diode loads, so the difference sees no load
Nxpn a1p a1n vss vss nmos_lvt nfin=6 $ matches Nxpp
Nxnp a1n a1p vdd vdd pmos_lvt nfin=6 $ matches Nxpp
Nxnn a1n a1p vss vss nmos_lvt nfin=6 $ matches Nxpp

* second gain stage, coupled again so the first stage's offset cannot move the duty
Cc2p a1p bp {20f*cscale} $ 20 fF: as Ccp
Cc2n a1n bn {20f*cscale} $ matches Cc2p
Rf2p a2p bp {50k*rscale} $ as Rf1p
Rf2n a2n bn {50k*rscale} $ matches Rf2p
N2pp a2p bp t2p vdd pmos_lvt nfin=48 $ 48 fins: as N1pp, fanout 1 into the squaring stage
N2pn a2p bp t2n vss nmos_lvt nfin=48 $ 48 fins: equal to N2pp
N2np a2n bn t2p vdd pmos_lvt nfin=48 $ matches N2pp
N2nn a2n bn t2n vss nmos_lvt nfin=48 $ matches N2pn

* squaring stage
N3pp a3p a2p vdd vdd pmos_lvt nfin=48 $ 48 fins: fanout 4 into the drivers
N3pn a3p a2p vss vss nmos_lvt nfin=48 $ 48 fins: equal to N3pp
N3np a3n a2n vdd vdd pmos_lvt nfin=48 $ matches N3pp
N3nn a3n a2n vss vss nmos_lvt nfin=48 $ matches N3pn

* tie the phases weakly so ck and ckb cross at half a period
Nx3pp a3p a3n vdd vdd pmos_lvt nfin=6 $ 6 fins: an eighth of the squaring stage
Nx3pn a3p a3n vss vss nmos_lvt nfin=6 $ matches Nx3pp
Nx3np a3n a3p vdd vdd pmos_lvt nfin=6 $ matches Nx3pp
Nx3nn a3n a3p vss vss nmos_lvt nfin=6 $ matches Nx3pp

* duty trim
* The coupling above blocks any offset of rx_clkbuf, so the even/odd trim moves the squaring
* stage's trip points instead, in opposite directions on the two phases. On the ck side each bit
* adds its PMOS fingers when high and its NMOS fingers when low, on the ckb side the reverse, and
* a fixed unit on each side balances code 8.
Ndb0p db0 duty0 vdd vdd pmos_lvt nfin=2 $ 2 fins: code bit inverter, static
Ndb0n db0 duty0 vss vss nmos_lvt nfin=2 $ 2 fins: code bit inverter, static
Ndb1p db1 duty1 vdd vdd pmos_lvt nfin=2 $ as Ndb0p
Ndb1n db1 duty1 vss vss nmos_lvt nfin=2 $ as Ndb0n
Ndb2p db2 duty2 vdd vdd pmos_lvt nfin=2 $ as Ndb0p
Ndb2n db2 duty2 vss vss nmos_lvt nfin=2 $ as Ndb0n
Ndb3p db3 duty3 vdd vdd pmos_lvt nfin=2 $ as Ndb0p
Ndb3n db3 duty3 vss vss nmos_lvt nfin=2 $ as Ndb0n
Ntup0 a3p a2p sup0 vdd pmos_lvt nfin=4 $ 4 fins: 1 unit of pull-up
Nsup0 sup0 db0 vdd vdd pmos_lvt nfin=8 $ 8 fins: switch, twice its finger
Ntdp0 a3p a2p sdp0 vss nmos_lvt nfin=4 $ 4 fins: 1 unit of pull-down
Nsdp0 sdp0 db0 vss vss nmos_lvt nfin=8 $ 8 fins: switch, twice its finger
Ntup1 a3p a2p sup1 vdd pmos_lvt nfin=8 $ 8 fins: 2 units of pull-up
Nsup1 sup1 db1 vdd vdd pmos_lvt nfin=16 $ 16 fins: switch, twice its finger
Ntdp1 a3p a2p sdp1 vss nmos_lvt nfin=8 $ 8 fins: 2 units of pull-down
Nsdp1 sdp1 db1 vss vss nmos_lvt nfin=16 $ 16 fins: switch, twice its finger
Ntup2 a3p a2p sup2 vdd pmos_lvt nfin=16 $ 16 fins: 4 units of pull-up
Nsup2 sup2 db2 vdd vdd pmos_lvt nfin=32 $ 32 fins: switch, twice its finger
Ntdp2 a3p a2p sdp2 vss nmos_lvt nfin=16 $ 16 fins: 4 units of pull-down
Nsdp2 sdp2 db2 vss vss nmos_lvt nfin=32 $ 32 fins: switch, twice its finger
Ntup3 a3p a2p sup3 vdd pmos_lvt nfin=32 $ 32 fins: 8 units of pull-up
Nsup3 sup3 db3 vdd vdd pmos_lvt nfin=64 $ 64 fins: switch, twice its finger
Ntdp3 a3p a2p sdp3 vss nmos_lvt nfin=32 $ 32 fins: 8 units of pull-down
Nsdp3 sdp3 db3 vss vss nmos_lvt nfin=64 $ 64 fins: switch, twice its finger
Ntfp a3p a2p sfp vss nmos_lvt nfin=4 $ 4 fins: the fixed unit that balances code 8
Nsfp sfp vdd vss vss nmos_lvt nfin=8 $ 8 fins: always on, as the other switches
Ntun0 a3n a2n sun0 vdd pmos_lvt nfin=4 $ 4 fins: 1 unit of pull-up
Nsun0 sun0 duty0 vdd vdd pmos_lvt nfin=8 $ 8 fins: switch, twice its finger
Ntdn0 a3n a2n sdn0 vss nmos_lvt nfin=4 $ 4 fins: 1 unit of pull-down
Nsdn0 sdn0 duty0 vss vss nmos_lvt nfin=8 $ 8 fins: switch, twice its finger
Ntun1 a3n a2n sun1 vdd pmos_lvt nfin=8 $ 8 fins: 2 units of pull-up
Nsun1 sun1 duty1 vdd vdd pmos_lvt nfin=16 $ 16 fins: switch, twice its finger
Ntdn1 a3n a2n sdn1 vss nmos_lvt nfin=8 $ 8 fins: 2 units of pull-down
Nsdn1 sdn1 duty1 vss vss nmos_lvt nfin=16 $ 16 fins: switch, twice its finger
Ntun2 a3n a2n sun2 vdd pmos_lvt nfin=16 $ 16 fins: 4 units of pull-up
Nsun2 sun2 duty2 vdd vdd pmos_lvt nfin=32 $ 32 fins: switch, twice its finger
Ntdn2 a3n a2n sdn2 vss nmos_lvt nfin=16 $ 16 fins: 4 units of pull-down
Nsdn2 sdn2 duty2 vss vss nmos_lvt nfin=32 $ 32 fins: switch, twice its finger
Ntun3 a3n a2n sun3 vdd pmos_lvt nfin=32 $ 32 fins: 8 units of pull-up
Nsun3 sun3 duty3 vdd vdd pmos_lvt nfin=64 $ 64 fins: switch, twice its finger
Ntdn3 a3n a2n sdn3 vss nmos_lvt nfin=32 $ 32 fins: 8 units of pull-down
Nsdn3 sdn3 duty3 vss vss nmos_lvt nfin=64 $ 64 fins: switch, twice its finger
Ntfn a3n a2n sfn vdd pmos_lvt nfin=4 $ 4 fins: the fixed unit that balances code 8
Nsfn sfn vss vdd vdd pmos_lvt nfin=8 $ 8 fins: always on, as the other switches

* slicer clock drivers
Nckp ck a3p vdd vdd pmos_lvt nfin=96 $ 96 fins: eight slicer clock inputs and 8 fF of route
Nckn ck a3p vss vss nmos_lvt nfin=96 $ 96 fins: equal to Nckp for equal edges
Nckbp ckb a3n vdd vdd pmos_lvt nfin=96 $ matches Nckp
Nckbn ckb a3n vss vss nmos_lvt nfin=96 $ matches Nckn
Nxckp ck ckb vdd vdd pmos_lvt nfin=12 $ 12 fins: an eighth of the driver, holds the high times equal
Nxckn ck ckb vss vss nmos_lvt nfin=12 $ matches Nxckp
Nxckbp ckb ck vdd vdd pmos_lvt nfin=12 $ matches Nxckp
Nxckbn ckb ck vss vss nmos_lvt nfin=12 $ matches Nxckp

* junction stand-ins at 0.05 fF per fin on each drain
Cjnbias nbias vss {1.8f*cscale} $ 36 fins
Cjpbias pbias vss {4.2f*cscale} $ 84 fins
Cjrbias rbias vss {3.2f*cscale} $ 64 fins
Cjt1p t1p vss {7.0f*cscale} $ 140 fins
Cjt1n t1n vss {5.6f*cscale} $ 112 fins
Cjt2p t2p vss {9.25f*cscale} $ 185 fins
Cjt2n t2n vss {7.4f*cscale} $ 148 fins
Cja1p a1p vss {6.0f*cscale} $ 120 fins
Cja1n a1n vss {6.0f*cscale} $ 120 fins
Cja2p a2p vss {4.8f*cscale} $ 96 fins
Cja2n a2n vss {4.8f*cscale} $ 96 fins
Cja3p a3p vss {11.6f*cscale} $ 232 fins
Cja3n a3n vss {11.6f*cscale} $ 232 fins
Cjck ck vss {10.8f*cscale} $ 216 fins
Cjckb ckb vss {10.8f*cscale} $ 216 fins

* wire loads
Cwnbias nbias vss {0.15f*wirex*cscale} $ local wire estimate
Cwpbias pbias vss {0.15f*wirex*cscale} $ local wire estimate
Cwrbias rbias vss {0.15f*wirex*cscale} $ local wire estimate
Cwt1p t1p vss {0.15f*wirex*cscale} $ local wire estimate
Cwt1n t1n vss {0.15f*wirex*cscale} $ local wire estimate
Cwt2p t2p vss {0.15f*wirex*cscale} $ local wire estimate
Cwt2n t2n vss {0.15f*wirex*cscale} $ local wire estimate
Cwap ap vss {0.15f*wirex*cscale} $ local wire estimate
Cwan an vss {0.15f*wirex*cscale} $ local wire estimate
Cwa1p a1p vss {0.15f*wirex*cscale} $ local wire estimate
Cwa1n a1n vss {0.15f*wirex*cscale} $ local wire estimate
Cwbp bp vss {0.15f*wirex*cscale} $ local wire estimate
Cwbn bn vss {0.15f*wirex*cscale} $ local wire estimate
Cwa2p a2p vss {0.15f*wirex*cscale} $ local wire estimate
Cwa2n a2n vss {0.15f*wirex*cscale} $ local wire estimate
Cwa3p a3p vss {0.15f*wirex*cscale} $ local wire estimate
Cwa3n a3n vss {0.15f*wirex*cscale} $ local wire estimate
Cwck ck vss {0.15f*wirex*cscale} $ local wire estimate
Cwckb ckb vss {0.15f*wirex*cscale} $ local wire estimate
Cwsup0 sup0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdp0 sdp0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsup1 sup1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdp1 sdp1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsup2 sup2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdp2 sdp2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsup3 sup3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdp3 sdp3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsfp sfp vss {0.15f*wirex*cscale} $ local wire estimate
Cwsun0 sun0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdn0 sdn0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsun1 sun1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdn1 sdn1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsun2 sun2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdn2 sdn2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsun3 sun3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsdn3 sdn3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwsfn sfn vss {0.15f*wirex*cscale} $ local wire estimate
Cwdb0 db0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwdb1 db1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwdb2 db2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwdb3 db3 vss {0.15f*wirex*cscale} $ local wire estimate
.ends rx_c2c
