* rx_ref clock-line mean reference

.subckt rx_ref clk ref vdd vss

* two-pole filter near 0.45 GHz
* 32 kOhm: light load on the 35 Ohm clock line, and with 11 fF a first pole at 0.45 GHz
Rfilter1 clk mean1 {32k*rscale}
* 11 fF: first pole with Rfilter1
Cfilter1 mean1 vss {11f*cscale}
* 64 kOhm: second pole, high against Rfilter1 so the two poles barely interact
Rfilter2 mean1 mean2 {64k*rscale}
* 5.5 fF: second pole at 0.45 GHz with Rfilter2
Cfilter2 mean2 vss {5.5f*cscale}
Cw_mean1 mean1 vss {0.15f*wirex*cscale}
Cw_mean2 mean2 vss {0.15f*wirex*cscale}

* bias
* 4 fins at long channel: about 50 uA reference
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=1 l=105n
* 6 kOhm: reference current, I times R held over rscale
Rbias vbias vss {6k*rscale}
Cw_vbias vbias vss {0.15f*wirex*cscale}

* input pair, follower feedback from ref
* 105 nm on the pair and mirror: long channels for loop gain, so the systematic error stays near 0.1 mV
Ntail tail vbias vdd vdd pmos_lvt nfin=8 nf=1 l=105n
Ninp stage1 mean2 tail vdd pmos_lvt nfin=16 nf=1 l=105n
Ninn diode ref tail vdd pmos_lvt nfin=16 nf=1 l=105n
* mirror load in weak inversion, so the diode sits near 0.2 V
Nmirrordiode diode diode vss vss nmos_lvt nfin=16 nf=1 l=105n
Nmirror stage1 diode vss vss nmos_lvt nfin=16 nf=1 l=105n

* output stage
* 20 fins, wider than the mirror diode: balances the amplifier at Vds 0.11 V against the diode at 0.3 V
Noutput ref stage1 vss vss nmos_lvt nfin=20 nf=1 l=105n
* 4 fins: same current as each side of the pair
Nload ref vbias vdd vdd pmos_lvt nfin=4 nf=1 l=105n
* 1 pF: dominant pole of the follower, and it absorbs the kickback of the five line-buffer inputs
Cout ref vss {1p*cscale}

* drain stand-ins, 0.05 fF per fin
Cjunction_tail tail vss {0.4f*cscale}
Cjunction_stage1 stage1 vss {1.6f*cscale}
Cjunction_diode diode vss {1.6f*cscale}
Cjunction_ref ref vss {1f*cscale}
Cw_tail tail vss {0.15f*wirex*cscale}
Cw_stage1 stage1 vss {0.15f*wirex*cscale}
Cw_diode diode vss {0.15f*wirex*cscale}
Cw_ref ref vss {0.15f*wirex*cscale}

.ends rx_ref
