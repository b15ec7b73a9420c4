* rx_clkbuf forwarded-clock buffer

.subckt rx_clkbuf in ref code0 code1 code2 code3 code4 outp outn vdd vss

* line buffer with the centring units
Xbuffer in ref code0 code1 code2 code3 code4 bufp bufn vdd vss rx_linebuf
Cw_bufp bufp vss {0.15f*wirex*cscale}
Cw_bufn bufn vss {0.15f*wirex*cscale}

* decoder replica on all four inputs
* A data line drives one pair in each of four decoders, and a decoded bit sums four lines. The
* clock line drives all four pairs of one decoder, so the line buffer carries a data line's load and
* the replica's output swings as far as a decoded bit's.
Xreplica bufp bufn bufp bufn bufp bufn bufp bufn outp outn vdd vss rx_decoder

.ends rx_clkbuf
