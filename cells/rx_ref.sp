* rx_ref clock-line mean reference

.subckt rx_ref clk ref vdd vss

* two-pole filter near 0.55 GHz
* The filter's impedance is kept low because the pair's gate couples its source to mean2. At 64 kOhm
* into 3 fF that coupling lifted mean2 by 1.2 mV while the loop slewed, and ref followed it.
Rfilter1 clk mean1 {8k*rscale} $ 8 kOhm: still a light load on the 35 Ohm clock line, and with 36 fF a first pole at 0.55 GHz
Cfilter1 mean1 vss {36f*cscale} $ 36 fF: first pole with Rfilter1
Rfilter2 mean1 mean2 {16k*rscale} $ 16 kOhm: second pole, twice Rfilter1 so the two poles interact little
Cfilter2 mean2 vss {16.5f*cscale} $ 16.5 fF: with the pair's gate, the second pole near 0.55 GHz, and the gate's coupling under a tenth
Cw_mean1 mean1 vss {0.15f*wirex*cscale}
Cw_mean2 mean2 vss {0.15f*wirex*cscale}

* bias
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=2 $ 8 fins: reference diode for the tails and the loads
Rbias vbias vss {12k*rscale} $ 12 kOhm: about 30 uA reference, current as 1/rscale
Cw_vbias vbias vss {0.15f*wirex*cscale}

* resistor-loaded input pair
* The pair is large because the reference's offset reaches bit 0 through all four lines. Its loads
* are resistors, because a mirror diode near 0.25 V would leave the pair no Vsd above a 0.11 V input.
* Source resistors hold the stage gain between 1.4 and 2 over the corners, which narrows the spread
* of the loop's crossover.
Ntail1 tail1 vbias vdd vdd pmos_lvt nfin=4 nf=4 $ 16 fins: twice the reference current
Rdega tail1 sa {1k*rscale} $ 1 kOhm: stage gain 1.4 to 2, 30 mV of drop
Rdegb tail1 sb {1k*rscale} $ matches Rdega
Ninp x1a mean2 sa vdd pmos_lvt nfin=8 nf=16 $ 128 fins: weak inversion at the 0.11 V input, 1.3 mV Vth sigma
Ninn x1b ref sb vdd pmos_lvt nfin=8 nf=16 $ matches Ninp
Rload1a x1a vss {4k*rscale} $ 4 kOhm: 0.09 to 0.14 V output level, which leaves this pair 0.12 V of Vsd at ff with 105 C and 0.665 V, and the mirror stage's pair 0.12 V at ss
Rload1b x1b vss {4k*rscale} $ matches Rload1a

* mirror stage
Ntail2 tail2 vbias vdd vdd pmos_lvt nfin=4 nf=4 $ 16 fins: twice the reference current, sets the slew rate
Nin2a diode2 x1a tail2 vdd pmos_lvt nfin=8 nf=16 l=42n $ 128 fins at l = 42 nm: weak inversion, a higher Vsg for its own Vsd over the low x1 level, and its offset at the input under the pair's
Nin2b stage2 x1b tail2 vdd pmos_lvt nfin=8 nf=16 l=42n $ matches Nin2a
Nmirrordiode diode2 diode2 vss vss nmos_lvt nfin=4 nf=64 l=42n $ 256 fins at l = 42 nm: deep weak inversion, so diode2 sits low and the pair above keeps its Vsd
Nmirror stage2 diode2 vss vss nmos_lvt nfin=4 nf=64 l=42n $ matches Nmirrordiode

* gain stage, Miller compensated
Ngain stage3 stage2 vss vss nmos_lvt nfin=4 nf=116 l=42n $ 464 fins at twice the mirror diode's current: 10 % under twice its size, because its Vds is 0.2 V higher, so stage2 rests near the diode's level and the error stays within 0.25 mV
Nload stage3 vbias vdd vdd pmos_lvt nfin=4 nf=4 $ 16 fins: twice the reference current
Ccomp stage3 zero {0.18p*cscale} $ 0.18 pF: loop crossover 0.3 GHz at ss_hot and 1.0 GHz at ff_cold, with 60 degrees of phase margin or more
Rzero zero stage2 {0.8k*rscale} $ 800 Ohm: puts the zero of Ccomp in the left half-plane, near 2 GHz at ff_cold, and no lower, because the gain above that zero sets the gain margin there

* source follower to ref
Nfollow vdd stage3 ref vss nmos_lvt nfin=8 nf=20 $ 160 fins at about 3 uA a fin, for a pole at ref well above the crossover at ff_cold
Rsink ref vss {220*rscale} $ 220 Ohm: 0.5 mA through the follower at the 0.11 V output
Cout ref vss {0.6p*cscale} $ 0.6 pF: holds what the five ports pass on to ref near 0.25 mV, with its pole against the follower near 4 GHz at ff_cold

Cjunction_tail1 tail1 vss {0.8f*cscale} $ junction stand-in, 16 fins
Cjunction_sa sa vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_sb sb vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_x1a x1a vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_x1b x1b vss {6.4f*cscale} $ junction stand-in, 128 fins
Cjunction_tail2 tail2 vss {13.6f*cscale} $ junction stand-in, 272 fins
Cjunction_diode2 diode2 vss {19.2f*cscale} $ junction stand-in, 384 fins
Cjunction_stage2 stage2 vss {19.2f*cscale} $ junction stand-in, 384 fins
Cjunction_stage3 stage3 vss {24f*cscale} $ junction stand-in, 480 fins
Cjunction_ref ref vss {8f*cscale} $ junction stand-in, 160 fins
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
