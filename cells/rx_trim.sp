* rx_trim slicer offset DAC
.subckt rx_trim code0 code1 code2 code3 code4 code5 code6 trimp trimn vdd vss

* buffer the code bits
Ncb0p cb0 code0 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb0n cb0 code0 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb0p
Ncd0p cd0 cb0 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb0p
Ncd0n cd0 cb0 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb0n
Ncb1p cb1 code1 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb1n cb1 code1 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb1p
Ncd1p cd1 cb1 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb1p
Ncd1n cd1 cb1 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb1n
Ncb2p cb2 code2 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb2n cb2 code2 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb2p
Ncd2p cd2 cb2 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb2p
Ncd2n cd2 cb2 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb2n
Ncb3p cb3 code3 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb3n cb3 code3 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb3p
Ncd3p cd3 cb3 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb3p
Ncd3n cd3 cb3 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb3n
Ncb4p cb4 code4 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb4n cb4 code4 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb4p
Ncd4p cd4 cb4 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb4p
Ncd4n cd4 cb4 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb4n
Ncb5p cb5 code5 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb5n cb5 code5 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb5p
Ncd5p cd5 cb5 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb5p
Ncd5n cd5 cb5 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb5n
Ncb6p cb6 code6 vdd vdd pmos_lvt nfin=16 $ 16 fins: about 250 Ohm, so code 64 sits within 0.5 mV of zero at the trim pair
Ncb6n cb6 code6 vss vss nmos_lvt nfin=8 $ 8 fins: about the resistance of Ncb6p
Ncd6p cd6 cb6 vdd vdd pmos_lvt nfin=16 $ 16 fins: matches Ncb6p
Ncd6n cd6 cb6 vss vss nmos_lvt nfin=8 $ 8 fins: matches Ncb6n

* trimp ladder follows the code
Rpterm p0 vss {200k*rscale} $ 2R termination
Rpleg0 cd0 p0 {200k*rscale} $ 2R leg, large against the buffer resistance
Rprung0 p0 p1 {100k*rscale} $ R rung
Rpleg1 cd1 p1 {200k*rscale} $ 2R leg, large against the buffer resistance
Rprung1 p1 p2 {100k*rscale} $ R rung
Rpleg2 cd2 p2 {200k*rscale} $ 2R leg, large against the buffer resistance
Rprung2 p2 p3 {100k*rscale} $ R rung
Rpleg3 cd3 p3 {200k*rscale} $ 2R leg, large against the buffer resistance
Rprung3 p3 p4 {100k*rscale} $ R rung
Rpleg4 cd4 p4 {200k*rscale} $ 2R leg, large against the buffer resistance
Rprung4 p4 p5 {100k*rscale} $ R rung
Rpleg5 cd5 p5 {200k*rscale} $ 2R leg, large against the buffer resistance
Rprung5 p5 trimp {100k*rscale} $ R rung
Rpleg6 cd6 trimp {200k*rscale} $ 2R leg, large against the buffer resistance

* trimn ladder follows the inverted code
Rnterm n0 vdd {200k*rscale} $ 2R termination to vdd puts code 64 at zero
Rnleg0 cb0 n0 {200k*rscale} $ 2R leg
Rnrung0 n0 n1 {100k*rscale} $ R rung
Rnleg1 cb1 n1 {200k*rscale} $ 2R leg
Rnrung1 n1 n2 {100k*rscale} $ R rung
Rnleg2 cb2 n2 {200k*rscale} $ 2R leg
Rnrung2 n2 n3 {100k*rscale} $ R rung
Rnleg3 cb3 n3 {200k*rscale} $ 2R leg
Rnrung3 n3 n4 {100k*rscale} $ R rung
Rnleg4 cb4 n4 {200k*rscale} $ 2R leg
Rnrung4 n4 n5 {100k*rscale} $ R rung
Rnleg5 cb5 n5 {200k*rscale} $ 2R leg
Rnrung5 n5 trimn {100k*rscale} $ R rung
Rnleg6 cb6 trimn {200k*rscale} $ 2R leg

* scale to the slicer input range
* The trim gain moves about 8 % per 10 mV of difference between this common mode and the slicer
* input common mode, so keep the two together if the decoder output level changes.
Rpcm trimp vss {117k*rscale} $ common mode 0.27 vdd, the 0.19 V decoder output level
Rncm trimn vss {117k*rscale} $ matches Rpcm
Rdiff trimp trimn {620k*rscale} $ differential gain 0.46, 5.0 mV per code at the trim pair, the largest step at ss_cold just under 2 mV
Cpf trimp vss {50f*cscale} $ 50 fF: absorbs trim-pair kickback, settles a full-scale code change to half a step in 10 ns
Cnf trimn vss {50f*cscale} $ matches Cpf

* junction stand-ins at 0.05 fF per fin
Cjcb0 cb0 vss {1.2f*cscale} $ 24 fins
Cjcd0 cd0 vss {1.2f*cscale} $ 24 fins
Cjcb1 cb1 vss {1.2f*cscale} $ 24 fins
Cjcd1 cd1 vss {1.2f*cscale} $ 24 fins
Cjcb2 cb2 vss {1.2f*cscale} $ 24 fins
Cjcd2 cd2 vss {1.2f*cscale} $ 24 fins
Cjcb3 cb3 vss {1.2f*cscale} $ 24 fins
Cjcd3 cd3 vss {1.2f*cscale} $ 24 fins
Cjcb4 cb4 vss {1.2f*cscale} $ 24 fins
Cjcd4 cd4 vss {1.2f*cscale} $ 24 fins
Cjcb5 cb5 vss {1.2f*cscale} $ 24 fins
Cjcd5 cd5 vss {1.2f*cscale} $ 24 fins
Cjcb6 cb6 vss {1.2f*cscale} $ 24 fins
Cjcd6 cd6 vss {1.2f*cscale} $ 24 fins

* wire loads
Cwcb0 cb0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcb1 cb1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcb2 cb2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcb3 cb3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcb4 cb4 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcb5 cb5 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcb6 cb6 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd0 cd0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd1 cd1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd2 cd2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd3 cd3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd4 cd4 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd5 cd5 vss {0.15f*wirex*cscale} $ local wire estimate
Cwcd6 cd6 vss {0.15f*wirex*cscale} $ local wire estimate
Cwp0 p0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwp1 p1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwp2 p2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwp3 p3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwp4 p4 vss {0.15f*wirex*cscale} $ local wire estimate
Cwp5 p5 vss {0.15f*wirex*cscale} $ local wire estimate
Cwn0 n0 vss {0.15f*wirex*cscale} $ local wire estimate
Cwn1 n1 vss {0.15f*wirex*cscale} $ local wire estimate
Cwn2 n2 vss {0.15f*wirex*cscale} $ local wire estimate
Cwn3 n3 vss {0.15f*wirex*cscale} $ local wire estimate
Cwn4 n4 vss {0.15f*wirex*cscale} $ local wire estimate
Cwn5 n5 vss {0.15f*wirex*cscale} $ local wire estimate
Cwtrimp trimp vss {0.15f*wirex*cscale} $ local wire estimate
Cwtrimn trimn vss {0.15f*wirex*cscale} $ local wire estimate
.ends rx_trim
