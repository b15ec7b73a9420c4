* rx_termnet modal termination of the bundle
.subckt rx_termnet l1 l2 l3 l4 vdd vss

* line to vss
Rg1 l1 vss {151.8*rscale} $ t0 sees only these: 151.8 ohm matches Z(t0)
Rg2 l2 vss {151.8*rscale} $ t0 sees only these: 151.8 ohm matches Z(t0)
Rg3 l3 vss {151.8*rscale} $ t0 sees only these: 151.8 ohm matches Z(t0)
Rg4 l4 vss {151.8*rscale} $ t0 sees only these: 151.8 ohm matches Z(t0)

* adjacent lines
Ra12 l1 l2 {154.3*rscale} $ with Rg, t2 sees 30.8 ohm and t1, t3 see 51.2 ohm
Ra23 l2 l3 {154.3*rscale} $ with Rg, t2 sees 30.8 ohm and t1, t3 see 51.2 ohm
Ra34 l3 l4 {154.3*rscale} $ with Rg, t2 sees 30.8 ohm and t1, t3 see 51.2 ohm
Ra41 l4 l1 {154.3*rscale} $ with Rg, t2 sees 30.8 ohm and t1, t3 see 51.2 ohm

* The diagonal pairs (l1-l3, l2-l4) need no resistor: t1 and t3 land within 1 % of their impedance without it.
.ends rx_termnet
