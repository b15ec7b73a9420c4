* rx_decoder summing decoder with CTLE zero

.subckt rx_decoder a1p a1n a2p a2n a3p a3n a4p a4n outp outn vdd vss rshunt=40k rdeg=3k cdeg=100f

* settings per decoded bit in rx_bundle
*   t0        rshunt=2k     rdeg=700    cdeg=90f
*   t1, t3    rshunt=3k     rdeg=1.5k   cdeg=50f
*   t2        rshunt=20k    rdeg=3k     cdeg=45f
* The defaults serve the replica in rx_clkbuf and are no bit's settings.

* constant-gm bias, a copy of rx_linebuf's
* The tails then follow rx_linebuf's output current over the corners, so the pairs' Vsg and with it the
* tail headroom that rx_linebuf's level shift leaves stay put.
Nbias1 nbias nbias vss vss nmos_lvt nfin=4 nf=4 $ 16 fins: reference diode, as in rx_linebuf
Nbias2 pbias nbias rbias vss nmos_lvt nfin=4 nf=16 $ 64 fins: four times Nbias1
Rbias rbias vss {2.2k*rscale} $ 2.2 kOhm: as in rx_linebuf, about 22 uA at tt
Nbias3 pbias pbias vdd vdd pmos_lvt nfin=5 nf=8 l=42n $ 40 fins: PMOS diode of the loop, each tail copies it 4 times
Nbias4 nbias pbias vdd vdd pmos_lvt nfin=5 nf=8 l=42n $ 40 fins: matches Nbias3
Rstart vdd nbias {2meg*rscale} $ 2 MOhm: start-up leak, removes the zero-current state
Cjunction_nbias nbias vss {2.8f*cscale} $ junction stand-in, 56 fins
Cjunction_pbias pbias vss {5.2f*cscale} $ junction stand-in, 104 fins
Cjunction_rbias rbias vss {3.2f*cscale} $ junction stand-in, 64 fins
Cw_nbias nbias vss {0.15f*wirex*cscale}
Cw_pbias pbias vss {0.15f*wirex*cscale}
Cw_rbias rbias vss {0.15f*wirex*cscale}

* common-mode target
Rcmt vdd vref {14.57k*rscale} $ with Rcmb: 0.19 V, the slicer pair's input level
Rcmb vref vss {5.43k*rscale} $ with Rcmt
Cw_vref vref vss {0.15f*wirex*cscale}

* common-mode loop into the bleed
Rcmp outp cm {20k*rscale} $ 20 kOhm: senses the common mode, 7 % of the load conductance
Rcmn outn cm {20k*rscale} $ matches Rcmp
Nct sc pbias vdd vdd pmos_lvt nfin=5 nf=8 l=42n $ 40 fins: one bias current for the loop pair, low density for headroom
Nc1 dump cm sc vdd pmos_lvt nfin=4 nf=3 $ 12 fins: weak inversion for the most loop gain
Nc2 bn vref sc vdd pmos_lvt nfin=4 nf=3 $ 12 fins: matches Nc1
Ndump dump dump vss vss nmos_lvt nfin=4 nf=1 $ 4 fins: gives Nc1 the drain voltage of Nc2
Nsink bn bn vss vss nmos_lvt nfin=4 nf=1 $ 4 fins: bleed master, 1/20 of each bleed sink
Cjunction_sc sc vss {3.2f*cscale} $ junction stand-in, 64 fins
Cjunction_dump dump vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_bn bn vss {0.8f*cscale} $ junction stand-in, 16 fins
Cw_cm cm vss {0.15f*wirex*cscale}
Cw_sc sc vss {0.15f*wirex*cscale}
Cw_dump dump vss {0.15f*wirex*cscale}
Cw_bn bn vss {0.15f*wirex*cscale}

* input pair 1
Nt1p s1p pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: 4 bias currents at low density, so it saturates near 0.1 V
Nt1n s1n pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: matches Nt1p
Ni1p outn a1p s1p vdd pmos_lvt nfin=4 nf=12 $ 48 fins: a quarter of the density of rx_linebuf's output diode, so its Vsg sits below the diode's
Ni1n outp a1n s1n vdd pmos_lvt nfin=4 nf=12 $ 48 fins: matches Ni1p
Rdeg1 s1p s1n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg1 s1p s1n {cdeg*cscale} $ per-mode zero with Rdeg1
Cjunction_s1p s1p vss {10.4f*cscale} $ junction stand-in, 208 fins
Cjunction_s1n s1n vss {10.4f*cscale} $ junction stand-in, 208 fins
Cw_s1p s1p vss {0.15f*wirex*cscale}
Cw_s1n s1n vss {0.15f*wirex*cscale}

* input pair 2
Nt2p s2p pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: 4 bias currents at low density, so it saturates near 0.1 V
Nt2n s2n pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: matches Nt2p
Ni2p outn a2p s2p vdd pmos_lvt nfin=4 nf=12 $ 48 fins: a quarter of the density of rx_linebuf's output diode, so its Vsg sits below the diode's
Ni2n outp a2n s2n vdd pmos_lvt nfin=4 nf=12 $ 48 fins: matches Ni2p
Rdeg2 s2p s2n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg2 s2p s2n {cdeg*cscale} $ per-mode zero with Rdeg2
Cjunction_s2p s2p vss {10.4f*cscale} $ junction stand-in, 208 fins
Cjunction_s2n s2n vss {10.4f*cscale} $ junction stand-in, 208 fins
Cw_s2p s2p vss {0.15f*wirex*cscale}
Cw_s2n s2n vss {0.15f*wirex*cscale}

* input pair 3
Nt3p s3p pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: 4 bias currents at low density, so it saturates near 0.1 V
Nt3n s3n pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: matches Nt3p
Ni3p outn a3p s3p vdd pmos_lvt nfin=4 nf=12 $ 48 fins: a quarter of the density of rx_linebuf's output diode, so its Vsg sits below the diode's
Ni3n outp a3n s3n vdd pmos_lvt nfin=4 nf=12 $ 48 fins: matches Ni3p
Rdeg3 s3p s3n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg3 s3p s3n {cdeg*cscale} $ per-mode zero with Rdeg3
Cjunction_s3p s3p vss {10.4f*cscale} $ junction stand-in, 208 fins
Cjunction_s3n s3n vss {10.4f*cscale} $ junction stand-in, 208 fins
Cw_s3p s3p vss {0.15f*wirex*cscale}
Cw_s3n s3n vss {0.15f*wirex*cscale}

* input pair 4
Nt4p s4p pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: 4 bias currents at low density, so it saturates near 0.1 V
Nt4n s4n pbias vdd vdd pmos_lvt nfin=8 nf=20 l=42n $ 160 fins: matches Nt4p
Ni4p outn a4p s4p vdd pmos_lvt nfin=4 nf=12 $ 48 fins: a quarter of the density of rx_linebuf's output diode, so its Vsg sits below the diode's
Ni4n outp a4n s4n vdd pmos_lvt nfin=4 nf=12 $ 48 fins: matches Ni4p
Rdeg4 s4p s4n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg4 s4p s4n {cdeg*cscale} $ per-mode zero with Rdeg4
Cjunction_s4p s4p vss {10.4f*cscale} $ junction stand-in, 208 fins
Cjunction_s4n s4n vss {10.4f*cscale} $ junction stand-in, 208 fins
Cw_s4p s4p vss {0.15f*wirex*cscale}
Cw_s4n s4n vss {0.15f*wirex*cscale}

* load and bleed
Rlp outp vss {1.5k*rscale} $ 1.5 kOhm: sets the gain against the output pole
Rln outn vss {1.5k*rscale} $ matches Rlp
Rsh outp outn {rshunt*rscale} $ per-mode gain trim, carries no common-mode current
Nbp outp bn vss vss nmos_lvt nfin=4 nf=20 $ 80 fins: bleeds all but the 0.13 mA that the load carries
Nbn outn bn vss vss nmos_lvt nfin=4 nf=20 $ 80 fins: matches Nbp
Cjunction_outp outp vss {13.6f*cscale} $ junction stand-in, 272 fins
Cjunction_outn outn vss {13.6f*cscale} $ junction stand-in, 272 fins
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}

.ends rx_decoder
