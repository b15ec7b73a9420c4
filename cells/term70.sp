* term70 70 ohm termination
.subckt term70 a vdd vss
R1 a vss {70*rscale} $ 70 ohm source termination of every line, RX end of the clock line
.ends term70
