* rx_clkbuf forwarded-clock buffer

.subckt rx_clkbuf in ref code0 code1 code2 code3 code4 outp outn vdd vss

* line buffer with the centring units
Xbuffer in ref code0 code1 code2 code3 code4 bufp bufn vdd vss rx_linebuf
Cw_bufp bufp vss {0.15f*wirex*cscale}
Cw_bufn bufn vss {0.15f*wirex*cscale}

* idle level for the unused decoder inputs
Ridlep bufp idle {100k*rscale} $ 100 kOhm: averages bufp and bufn at under 3 % of the line buffer load
Ridlen bufn idle {100k*rscale} $ 100 kOhm: averages bufp and bufn at under 3 % of the line buffer load
Cidle idle vss {50f*cscale} $ 50 fF: holds the idle level flat against the decoder input kickback
Cw_idle idle vss {0.15f*wirex*cscale}

* decoder replica
Xreplica bufp bufn idle idle idle idle idle idle outp outn vdd vss rx_decoder

* three decoder input loads
* Each load is a copy of one rx_decoder input pair with its degeneration at the default settings.
* Keep them equal to rx_decoder, because the clock path tracks the data path only while its loads match.
Nloadbias loadbias loadbias vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: same reference as the decoder tails
Rloadbias loadbias vss {6k*rscale} $ 6 kOhm: 60 uA at tt, as in the decoder
Cjunction_loadbias loadbias vss {0.8f*cscale} $ junction stand-in, 16 fins
Cw_loadbias loadbias vss {0.15f*wirex*cscale}
Nloadtail1p ls1p loadbias vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder tail copy
Nloadtail1n ls1n loadbias vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder tail copy
Nload1p lossn bufp ls1p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder input device copy
Nload1n lossp bufn ls1n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder input device copy
Rloaddeg1 ls1p ls1n {950*rscale} $ decoder default degeneration
Cloaddeg1 ls1p ls1n {160f*cscale} $ decoder default degeneration
Nloadtail2p ls2p loadbias vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder tail copy
Nloadtail2n ls2n loadbias vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder tail copy
Nload2p lossn bufp ls2p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder input device copy
Nload2n lossp bufn ls2n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder input device copy
Rloaddeg2 ls2p ls2n {950*rscale} $ decoder default degeneration
Cloaddeg2 ls2p ls2n {160f*cscale} $ decoder default degeneration
Nloadtail3p ls3p loadbias vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder tail copy
Nloadtail3n ls3n loadbias vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder tail copy
Nload3p lossn bufp ls3p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder input device copy
Nload3n lossp bufn ls3n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: decoder input device copy
Rloaddeg3 ls3p ls3n {950*rscale} $ decoder default degeneration
Cloaddeg3 ls3p ls3n {160f*cscale} $ decoder default degeneration
Rlossp lossp vss {450*rscale} $ 450 Ohm: the three drains sit near the decoder output level of 0.25 V
Rlossn lossn vss {450*rscale} $ 450 Ohm: the three drains sit near the decoder output level of 0.25 V
Cjunction_ls1p ls1p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_ls1n ls1n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_ls2p ls2p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_ls2n ls2n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_ls3p ls3p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_ls3n ls3n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_lossp lossp vss {9.6f*cscale} $ junction stand-in, 192 fins
Cjunction_lossn lossn vss {9.6f*cscale} $ junction stand-in, 192 fins
Cw_ls1p ls1p vss {0.15f*wirex*cscale}
Cw_ls1n ls1n vss {0.15f*wirex*cscale}
Cw_ls2p ls2p vss {0.15f*wirex*cscale}
Cw_ls2n ls2n vss {0.15f*wirex*cscale}
Cw_ls3p ls3p vss {0.15f*wirex*cscale}
Cw_ls3n ls3n vss {0.15f*wirex*cscale}
Cw_lossp lossp vss {0.15f*wirex*cscale}
Cw_lossn lossn vss {0.15f*wirex*cscale}

.ends rx_clkbuf
