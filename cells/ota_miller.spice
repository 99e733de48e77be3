.subckt ota_miller VDD VSS INP INN OUT IB

* BIAS
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=4 m=2 ad=2.67 as=2.67 pd=18.98 ps=18.98 ; 5 uA units at gm/ID 14, long for a low gds in xm7
xmt tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=4 m=16 ad=2.67 as=2.67 pd=18.98 ps=18.98 ; 80 uA tail, 0.23 V across it at ss_cold in the ota1 bench

* INPUT PAIR
* One instance per finger, because copies made with m share one mismatch draw. The four fingers
* of each side are placed in a common-centroid array.
xm1_1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 360 um2 a side at gm/ID 21, 0.25 mV sigma by size_ota1.py
xm1_2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm1_3 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm1_4 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2_1 x INP tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2_2 x INP tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2_3 x INP tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58
xm2_4 x INP tail VSS sky130_fd_pr__nfet_01v8 w=45 l=2 ad=13.05 as=13.05 pd=90.58 ps=90.58

* MIRROR
* A lower gm/ID would shrink its share of the offset further, but its Vsg of 1.28 V at ss_cold in
* the ota1 bench already leaves the pair only 0.19 V of Vds. The tail carries 80 uA rather than
* 50 uA, because at a fixed area the mirror pole rises with its current.
xm3_1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58 ; 189 um2 a side at gm/ID 9, 0.26 mV at the input by size_ota1.py
xm3_2 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58
xm3_3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58
xm3_4 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58
xm4_1 x d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58
xm4_2 x d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58
xm4_3 x d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58
xm4_4 x d1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=2.7 ad=5.07 as=5.07 pd=35.58 ps=35.58

* OUTPUT STAGE
* xm6 is sized for the mirror's Vsg at 125 uA, so x sits within 10 mV of d1 and the systematic
* offset stays under 0.1 mV at every corner of the ota1 bench.
xm6 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.75 m=10 ad=1.22 as=1.22 pd=8.98 ps=8.98 ; short for a small load on x
xm7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=4 m=25 ad=2.67 as=2.67 pd=18.98 ps=18.98 ; 125 uA

* COMPENSATION
xrz x z VSS sky130_fd_pr__res_high_po w=0.35 l=4.4 ; 5.3 kohm, zero near the mirror pole
xcc z OUT sky130_fd_pr__cap_mim_m3_1 w=26.25 l=26.25 ; 1.39 pF

.ends ota_miller
