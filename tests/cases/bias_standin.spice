* STAND-IN BIAS CELL
* Each output gives its ratio of the master current with an error of offset + slope*(V - 0.7) percent,
* set by the global parameters off_PIN and slope_PIN (percent and percent per volt).
.subckt bias VDD VSS IBIAS IB1 IB2 IB3 ID2 ID3
rmaster IBIAS VSS 10k
bib1 VDD IB1 i = 70/70*v(IBIAS)/10k*(1 + (off_ib1 + slope_ib1*(v(IB1) - 0.7))/100)
bib2 VDD IB2 i = 35/70*v(IBIAS)/10k*(1 + (off_ib2 + slope_ib2*(v(IB2) - 0.7))/100)
bib3 VDD IB3 i = 35/70*v(IBIAS)/10k*(1 + (off_ib3 + slope_ib3*(v(IB3) - 0.7))/100)
bid2 VDD ID2 i = 5/70*v(IBIAS)/10k*(1 + (off_id2 + slope_id2*(v(ID2) - 0.7))/100)
bid3 VDD ID3 i = 12/70*v(IBIAS)/10k*(1 + (off_id3 + slope_id3*(v(ID3) - 0.7))/100)
.ends
