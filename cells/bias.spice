.subckt bias VDD VSS IBIAS IB1 IB2 IB3 ID2 ID3

* MASTER INPUT
xnd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
xns pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 10 uA

* PMOS MIRROR, UNIT 142.9 nA
xpd pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=70 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib1 IB1 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=70 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 10 uA
xib2 IB2 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xib3 IB3 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xid2 ID2 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.714 uA, +0.6%
xid3 ID3 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.714 uA, +0.25%
.ends
