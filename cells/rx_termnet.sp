* rx_termnet modal termination of the bundle
.subckt rx_termnet l1 l2 l3 l4 vdd vss

* line to vss
Rg1 l1 vss {151.8*rscale} $ 151.8 ohm is Z(t0), which drives no current between lines
Rg2 l2 vss {151.8*rscale} $ 151.8 ohm is Z(t0), which drives no current between lines
Rg3 l3 vss {151.8*rscale} $ 151.8 ohm is Z(t0), which drives no current between lines
Rg4 l4 vss {151.8*rscale} $ 151.8 ohm is Z(t0), which drives no current between lines

* adjacent lines
Ra12 l1 l2 {147.6*rscale} $ with Rg, t2 sees 29.7 ohm and t1, t3 see 49.7 ohm
Ra23 l2 l3 {147.6*rscale} $ with Rg, t2 sees 29.7 ohm and t1, t3 see 49.7 ohm
Ra34 l3 l4 {147.6*rscale} $ with Rg, t2 sees 29.7 ohm and t1, t3 see 49.7 ohm
Ra41 l4 l1 {147.6*rscale} $ with Rg, t2 sees 29.7 ohm and t1, t3 see 49.7 ohm

* The diagonal pairs (l1-l3, l2-l4) get no resistor because t1 and t3 land within 1 % of their impedance without one.
.ends rx_termnet
