* rx_decoder summing decoder with CTLE zero

.subckt rx_decoder a1p a1n a2p a2n a3p a3n a4p a4n outp outn vdd vss rshunt=40k rdeg=950 cdeg=160f

* settings per decoded bit, the defaults being t2
*   t0        rshunt=940    rdeg=1160   cdeg=28f
*   t1, t3    rshunt=1.65k  rdeg=570    cdeg=120f
*   t2        rshunt=40k    rdeg=950    cdeg=160f

* tail reference
Nref bp bp vdd vdd pmos_lvt nfin=8 nf=2 $ 16 fins: 60 uA diode in weak inversion, each tail copies about 3 times
Rref bp vss {6k*rscale} $ 6 kohm: 60 uA at tt, current goes as 1/rscale so tail current times load holds
Cjbp bp vss {0.8f*cscale} $ junction stand-in, 16 fins
Cwbp bp vss {0.15f*wirex*cscale}

* common-mode target
Rcmt vdd vref {13.43k*rscale} $ with Rcmb: 0.23 V at 35 uA, the loop offset lifts the outputs to 0.25 V
Rcmb vref vss {6.57k*rscale} $ with Rcmt: 0.23 V at 35 uA, the loop offset lifts the outputs to 0.25 V
Cwvref vref vss {0.15f*wirex*cscale}

* common-mode loop into the bleed
Rcmp outp cm {20k*rscale} $ 20 kohm: senses the common mode, 5 % of the load conductance
Rcmn outn cm {20k*rscale} $ 20 kohm: senses the common mode, 5 % of the load conductance
Nct sc bp vdd vdd pmos_lvt nfin=8 nf=3 $ 24 fins: 70 uA for the loop pair
Nc1 dump cm sc vdd pmos_lvt nfin=4 nf=3 $ 12 fins: weak inversion for the most loop gain
Nc2 bn vref sc vdd pmos_lvt nfin=4 nf=3 $ 12 fins: weak inversion for the most loop gain
Ndump dump dump vss vss nmos_lvt nfin=3 nf=1 $ 3 fins: gives Nc1 the drain voltage of Nc2
Nsink bn bn vss vss nmos_lvt nfin=3 nf=1 $ 3 fins: bleed master at 40 uA, about 1/12 of each bleed sink
Cjsc sc vss {2.4f*cscale} $ junction stand-in, 48 fins
Cjdump dump vss {0.75f*cscale} $ junction stand-in, 15 fins
Cjbn bn vss {0.75f*cscale} $ junction stand-in, 15 fins
Cwcm cm vss {0.15f*wirex*cscale}
Cwsc sc vss {0.15f*wirex*cscale}
Cwdump dump vss {0.15f*wirex*cscale}
Cwbn bn vss {0.15f*wirex*cscale}

* input pair 1
Nt1p s1p bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Nt1n s1n bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Ni1p outn a1p s1p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Ni1n outp a1n s1n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Rdeg1 s1p s1n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg1 s1p s1n {cdeg*cscale} $ per-mode zero with Rdeg1
Cj1p s1p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cj1n s1n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cw1p s1p vss {0.15f*wirex*cscale}
Cw1n s1n vss {0.15f*wirex*cscale}

* input pair 2
Nt2p s2p bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Nt2n s2n bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Ni2p outn a2p s2p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Ni2n outp a2n s2n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Rdeg2 s2p s2n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg2 s2p s2n {cdeg*cscale} $ per-mode zero with Rdeg2
Cj2p s2p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cj2n s2n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cw2p s2p vss {0.15f*wirex*cscale}
Cw2n s2n vss {0.15f*wirex*cscale}

* input pair 3
Nt3p s3p bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Nt3n s3n bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Ni3p outn a3p s3p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Ni3n outp a3n s3n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Rdeg3 s3p s3n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg3 s3p s3n {cdeg*cscale} $ per-mode zero with Rdeg3
Cj3p s3p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cj3n s3n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cw3p s3p vss {0.15f*wirex*cscale}
Cw3n s3n vss {0.15f*wirex*cscale}

* input pair 4
Nt4p s4p bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Nt4n s4n bp vdd vdd pmos_lvt nfin=8 nf=8 $ 64 fins: 185 uA with only 0.12 V across it
Ni4p outn a4p s4p vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Ni4n outp a4n s4n vdd pmos_lvt nfin=8 nf=8 $ 64 fins: Vsg 0.33 V at 185 uA, gm 2.7 mS
Rdeg4 s4p s4n {rdeg*rscale} $ per-mode degeneration, sets the DC gain
Cdeg4 s4p s4n {cdeg*cscale} $ per-mode zero with Rdeg4
Cj4p s4p vss {6.4f*cscale} $ junction stand-in, 128 fins
Cj4n s4n vss {6.4f*cscale} $ junction stand-in, 128 fins
Cw4p s4p vss {0.15f*wirex*cscale}
Cw4n s4n vss {0.15f*wirex*cscale}

* load and bleed
Rlp outp vss {1k*rscale} $ 1 kohm: gain 1.4 before degeneration, pole near 13 GHz
Rln outn vss {1k*rscale} $ 1 kohm: gain 1.4 before degeneration, pole near 13 GHz
Rsh outp outn {rshunt*rscale} $ per-mode gain trim, carries no common-mode current
Nbp outp bn vss vss nmos_lvt nfin=4 nf=10 $ 40 fins: bleeds 0.49 mA so the load carries only 0.25 mA
Nbn outn bn vss vss nmos_lvt nfin=4 nf=10 $ 40 fins: bleeds 0.49 mA so the load carries only 0.25 mA
Cjp outp vss {14.8f*cscale} $ junction stand-in, 296 fins
Cjn outn vss {14.8f*cscale} $ junction stand-in, 296 fins
Cwp outp vss {0.15f*wirex*cscale}
Cwn outn vss {0.15f*wirex*cscale}

.ends rx_decoder
