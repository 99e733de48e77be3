.subckt ota_miller VDD VSS INP INN OUT IB

* BIAS
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1 m=2 ad=1.19 as=1.19 pd=8.78 ps=8.78 ; 10 uA, gm/ID 16
xmt tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1 m=10 ad=1.19 as=1.19 pd=8.78 ps=8.78 ; 50 uA tail

* INPUT PAIR
xm1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=13.09 l=1 m=2 ad=3.80 as=3.80 pd=26.76 ps=26.76 ; gm/ID 17, low Vgs for tail headroom
xm2 x INP tail VSS sky130_fd_pr__nfet_01v8 w=13.09 l=1 m=2 ad=3.80 as=3.80 pd=26.76 ps=26.76
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=12.43 l=0.5 m=2 ad=3.60 as=3.60 pd=25.44 ps=25.44 ; gm/ID 13, short for the mirror pole
xm4 x d1 VDD VDD sky130_fd_pr__pfet_01v8 w=12.43 l=0.5 m=2 ad=3.60 as=3.60 pd=25.44 ps=25.44

* OUTPUT STAGE
xm6 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=12.43 l=0.5 m=10 ad=3.60 as=3.60 pd=25.44 ps=25.44 ; 125 uA, five times xm4
xm7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=1 m=25 ad=1.19 as=1.19 pd=8.78 ps=8.78

* COMPENSATION
xrz x z VSS sky130_fd_pr__res_high_po w=0.35 l=1.44 ; 2.4 kohm nulling resistor
xcc z OUT sky130_fd_pr__cap_mim_m3_1 w=18.24 l=18.24 ; 0.68 pF, GBW 100 MHz at tt

.ends ota_miller
