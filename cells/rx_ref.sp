* rx_ref clock-line mean reference

.subckt rx_ref clk ref vdd vss

* two-pole filter near 0.55 GHz
Rfilter1 clk mean1 {32k*rscale} $ 32 kOhm: light load on the 35 Ohm clock line, and with 9 fF a first pole at 0.55 GHz
Cfilter1 mean1 vss {9f*cscale} $ 9 fF: first pole with Rfilter1
Rfilter2 mean1 mean2 {64k*rscale} $ 64 kOhm: second pole, high against Rfilter1 so the two poles barely interact
Cfilter2 mean2 vss {3f*cscale} $ 3 fF: with the pair's gate, the second pole near 0.55 GHz
Cw_mean1 mean1 vss {0.15f*wirex*cscale}
Cw_mean2 mean2 vss {0.15f*wirex*cscale}

* bias
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=2 $ 8 fins: reference diode for the tails and the loads
Rbias vbias vss {12k*rscale} $ 12 kOhm: about 30 uA reference, current as 1/rscale
Cw_vbias vbias vss {0.15f*wirex*cscale}

* resistor-loaded input pair
* The pair is large because the reference's offset reaches bit 0 through all four lines. Its loads
* are resistors, because a mirror diode near 0.25 V would leave the pair no Vsd above a 0.11 V input.
* Source resistors hold the stage gain near 2, so that the mirror stage slews Ccomp at 70 mV/ns or
* more while the loop crosses over near 0.3 GHz.
Ntail1 tail1 vbias vdd vdd pmos_lvt nfin=4 nf=4 $ 16 fins: twice the reference current
Rdega tail1 sa {1k*rscale} $ 1 kOhm: stage gain near 2, 30 mV of drop
Rdegb tail1 sb {1k*rscale} $ matches Rdega
Ninp x1a mean2 sa vdd pmos_lvt nfin=8 nf=16 $ 128 fins: weak inversion at the 0.11 V input, 1.3 mV Vth sigma
Ninn x1b ref sb vdd pmos_lvt nfin=8 nf=16 $ matches Ninp
Rload1a x1a vss {6k*rscale} $ 6 kOhm: 0.18 V output level, which leaves both pairs about 0.13 V of Vsd at ss_hot
Rload1b x1b vss {6k*rscale} $ matches Rload1a

* mirror stage
Ntail2 tail2 vbias vdd vdd pmos_lvt nfin=4 nf=4 $ 16 fins: twice the reference current, sets the slew rate
Nin2a diode2 x1a tail2 vdd pmos_lvt nfin=8 nf=8 $ 64 fins: weak inversion, its offset counts half at the input
Nin2b stage2 x1b tail2 vdd pmos_lvt nfin=8 nf=8 $ matches Nin2a
Nmirrordiode diode2 diode2 vss vss nmos_lvt nfin=4 nf=16 $ 64 fins: weak inversion, so the pair above keeps its Vsd
Nmirror stage2 diode2 vss vss nmos_lvt nfin=4 nf=16 $ matches Nmirrordiode

* gain stage, Miller compensated
Ngain stage3 stage2 vss vss nmos_lvt nfin=4 nf=32 $ twice the mirror diode at twice its current, so stage2 rests at the diode's level
Nload stage3 vbias vdd vdd pmos_lvt nfin=4 nf=4 $ 16 fins: twice the reference current
Ccomp stage3 zero {0.45p*cscale} $ 0.45 pF: loop crossover near 0.25 GHz at ss_hot
Rzero zero stage2 {1k*rscale} $ 1 kOhm: moves the zero of Ccomp out of the right half-plane

* source follower to ref
Nfollow vdd stage3 ref vss nmos_lvt nfin=8 nf=8 $ 64 fins: its pole against Cout sits above 0.8 GHz
Rsink ref vss {550*rscale} $ 550 Ohm: about 0.2 mA through the follower at the 0.11 V output
Cout ref vss {1p*cscale} $ 1 pF: absorbs the kickback of the five line-buffer inputs

Cjunction_tail1 tail1 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_sa sa vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_sb sb vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_x1a x1a vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_x1b x1b vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_tail2 tail2 vss {4f*cscale} $ junction stand-in, 80 fins
Cjunction_diode2 diode2 vss {4.8f*cscale} $ junction stand-in, 96 fins
Cjunction_stage2 stage2 vss {4.8f*cscale} $ junction stand-in, 96 fins
Cjunction_stage3 stage3 vss {4f*cscale} $ junction stand-in, 80 fins
Cjunction_ref ref vss {3.2f*cscale} $ junction stand-in, 64 fins
Cw_tail1 tail1 vss {0.15f*wirex*cscale}
Cw_sa sa vss {0.15f*wirex*cscale}
Cw_sb sb vss {0.15f*wirex*cscale}
Cw_x1a x1a vss {0.15f*wirex*cscale}
Cw_x1b x1b vss {0.15f*wirex*cscale}
Cw_tail2 tail2 vss {0.15f*wirex*cscale}
Cw_diode2 diode2 vss {0.15f*wirex*cscale}
Cw_stage2 stage2 vss {0.15f*wirex*cscale}
Cw_stage3 stage3 vss {0.15f*wirex*cscale}
Cw_zero zero vss {0.15f*wirex*cscale}
Cw_ref ref vss {0.15f*wirex*cscale}

.ends rx_ref

* rx_refport RC isolation of one consumer's ref input
* The consumer's gate draws no DC current, so the port adds no error. Its capacitor takes the
* consumer's own kickback, and the resistor keeps that kickback off ref and off the other ports.
.subckt rx_refport ref local vss
Rport ref local {2k*rscale} $ 2 kOhm: near Cport's impedance at the loop's crossover, so five ports barely load the follower (500 Ohm into 1 pF rang)
Cport local vss {0.25p*cscale} $ 0.25 pF: 0.5 ns with Rport, which keeps the port within the loop's settling
Cw_local local vss {0.15f*wirex*cscale}
.ends rx_refport
