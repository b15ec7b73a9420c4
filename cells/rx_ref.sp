* rx_ref clock-line mean reference

.subckt rx_ref clk ref vdd vss

* two-pole filter near 0.45 GHz
Rfilter1 clk mean1 {32k*rscale} $ 32 kOhm: light load on the 35 Ohm clock line, and with 11 fF a first pole at 0.45 GHz
Cfilter1 mean1 vss {11f*cscale} $ 11 fF: first pole with Rfilter1
Rfilter2 mean1 mean2 {64k*rscale} $ 64 kOhm: second pole, high against Rfilter1 so the two poles barely interact
Cfilter2 mean2 vss {5.5f*cscale} $ 5.5 fF: second pole at 0.45 GHz with Rfilter2
Cw_mean1 mean1 vss {0.15f*wirex*cscale}
Cw_mean2 mean2 vss {0.15f*wirex*cscale}

* bias
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=1 l=105n $ 4 fins: reference diode for the tail and the output load
Rbias vbias vss {6k*rscale} $ 6 kOhm: about 50 uA reference, I times R held over rscale
Cw_vbias vbias vss {0.15f*wirex*cscale}

* input pair, follower feedback from ref
* Long channels on the pair, mirror and output stage give the loop gain that keeps the systematic error near 0.1 mV.
Ntail tail vbias vdd vdd pmos_lvt nfin=8 nf=1 l=105n $ 8 fins: twice the reference, one reference current per side
Ninp stage1 mean2 tail vdd pmos_lvt nfin=16 nf=1 l=105n $ 16 fins: weak inversion at 0.11 V input, so the tail keeps its headroom
Ninn diode ref tail vdd pmos_lvt nfin=16 nf=1 l=105n $ 16 fins: weak inversion at 0.11 V input, so the tail keeps its headroom
Nmirrordiode diode diode vss vss nmos_lvt nfin=16 nf=1 l=105n $ 16 fins: low density, so the diode sits near 0.3 V
Nmirror stage1 diode vss vss nmos_lvt nfin=16 nf=1 l=105n $ 16 fins: matches the diode

* output stage
Noutput ref stage1 vss vss nmos_lvt nfin=24 nf=1 l=105n $ 24 fins, wider than the mirror diode: balances the amplifier at Vds 0.11 V against the diode at 0.3 V
Nload ref vbias vdd vdd pmos_lvt nfin=4 nf=1 l=105n $ 4 fins: same current as each side of the pair
Cout ref vss {1p*cscale} $ 1 pF: dominant pole of the follower, and it absorbs the kickback of the five line-buffer inputs

Cjunction_tail tail vss {0.4f*cscale} $ junction stand-in, 8 fins
Cjunction_stage1 stage1 vss {1.6f*cscale} $ junction stand-in, 32 fins
Cjunction_diode diode vss {1.6f*cscale} $ junction stand-in, 32 fins
Cjunction_ref ref vss {1f*cscale} $ junction stand-in, 20 fins
Cw_tail tail vss {0.15f*wirex*cscale}
Cw_stage1 stage1 vss {0.15f*wirex*cscale}
Cw_diode diode vss {0.15f*wirex*cscale}
Cw_ref ref vss {0.15f*wirex*cscale}

.ends rx_ref
