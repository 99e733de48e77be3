.subckt bias VDD VSS IBIAS IB1 IB2 IB3 ID2 ID3

* MASTER INPUT
* Each side is four self-cascoded pairs, with mult for their mismatch as in the mirror below. The
* upper devices are low-threshold, so the lower ones stay saturated and the sink's drain at pref no
* longer sets its current.
xndl nd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndh IBIAS IBIAS nd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsl ns IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsh pref IBIAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODE BIAS
xnbl nb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
xnbh pcas IBIAS nb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.31 uA/um, twice the units' density, so pcas sits below pref

* PMOS MIRROR, UNIT 142.9 nA
* Each branch is as many w=1 l=20 units as its ratio. mult gives the kit's mismatch term the unit
* count, which m alone leaves at one unit's sigma, so each branch draws the mismatch of its whole
* area, as separate units would, at the cost of one device.
* The unit's Vsg leaves pref at 0.39 V at ss_cold, with 0.17 V across the sink's upper devices,
* so a longer or narrower unit needs the sink checked again.
xmd sd pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=70 mult=70 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
xcd pref pcas sd VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=70 mult=70 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short cascode, one a unit, for a small Vsg

xmib1 sib1 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=70 mult=70 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xcib1 IB1 pcas sib1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=70 mult=70 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmib2 sib2 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=35 mult=35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xcib2 IB2 pcas sib2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=35 mult=35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmib3 sib3 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=35 mult=35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xcib3 IB3 pcas sib3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=35 mult=35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmid2 sid2 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.714 uA, +0.6%
xcid2 ID2 pcas sid2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmid3 sid3 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.714 uA, +0.25%
xcid3 ID3 pcas sid3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
