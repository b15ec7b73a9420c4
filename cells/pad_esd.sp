* pad_esd pad and ESD load
.subckt pad_esd a vdd vss
C1 a vss {120f*cscale} $ 120 fF of pad and ESD diode capacitance at each line end
.ends pad_esd
