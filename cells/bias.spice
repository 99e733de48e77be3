.subckt bias_unit5 D G VDD
xu1 D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4 D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5 D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_unit5

.subckt bias VDD VSS IBIAS IB1 IB2 IB3 ID2 ID3

* MASTER INPUT
* Each side is four self-cascoded pairs. The upper devices are low-threshold, so the lower
* ones stay saturated and the sink's drain at pref no longer sets its current.
xndl1 nd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndh1 IBIAS IBIAS nd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xndl2 nd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndh2 IBIAS IBIAS nd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xndl3 nd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndh3 IBIAS IBIAS nd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xndl4 nd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndh4 IBIAS IBIAS nd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsl1 ns IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsh1 pref IBIAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsl2 ns IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsh2 pref IBIAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsl3 ns IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsh3 pref IBIAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsl4 ns IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsh4 pref IBIAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CASCODE BIAS
xnbl nb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
xnbh pcas IBIAS nb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS MIRROR, UNIT 142.9 nA
* Every unit is its own instance, because copies made with m share one mismatch draw. The
* cascodes keep m, since a cascode's mismatch moves its output by under 0.01%.
* The unit's Vsg leaves pref at 0.39 V at ss_cold, with 0.17 V across the sink's upper devices,
* so a longer or narrower unit needs the sink checked again.
xmd_1 sd pref VDD bias_unit5
xmd_2 sd pref VDD bias_unit5
xmd_3 sd pref VDD bias_unit5
xmd_4 sd pref VDD bias_unit5
xmd_5 sd pref VDD bias_unit5
xmd_6 sd pref VDD bias_unit5
xmd_7 sd pref VDD bias_unit5
xmd_8 sd pref VDD bias_unit5
xmd_9 sd pref VDD bias_unit5
xmd_10 sd pref VDD bias_unit5
xmd_11 sd pref VDD bias_unit5
xmd_12 sd pref VDD bias_unit5
xmd_13 sd pref VDD bias_unit5
xmd_14 sd pref VDD bias_unit5
xcd pref pcas sd VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=70 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode

xmib1_1 sib1 pref VDD bias_unit5
xmib1_2 sib1 pref VDD bias_unit5
xmib1_3 sib1 pref VDD bias_unit5
xmib1_4 sib1 pref VDD bias_unit5
xmib1_5 sib1 pref VDD bias_unit5
xmib1_6 sib1 pref VDD bias_unit5
xmib1_7 sib1 pref VDD bias_unit5
xmib1_8 sib1 pref VDD bias_unit5
xmib1_9 sib1 pref VDD bias_unit5
xmib1_10 sib1 pref VDD bias_unit5
xmib1_11 sib1 pref VDD bias_unit5
xmib1_12 sib1 pref VDD bias_unit5
xmib1_13 sib1 pref VDD bias_unit5
xmib1_14 sib1 pref VDD bias_unit5
xcib1 IB1 pcas sib1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=70 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmib2_1 sib2 pref VDD bias_unit5
xmib2_2 sib2 pref VDD bias_unit5
xmib2_3 sib2 pref VDD bias_unit5
xmib2_4 sib2 pref VDD bias_unit5
xmib2_5 sib2 pref VDD bias_unit5
xmib2_6 sib2 pref VDD bias_unit5
xmib2_7 sib2 pref VDD bias_unit5
xcib2 IB2 pcas sib2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA

xmib3_1 sib3 pref VDD bias_unit5
xmib3_2 sib3 pref VDD bias_unit5
xmib3_3 sib3 pref VDD bias_unit5
xmib3_4 sib3 pref VDD bias_unit5
xmib3_5 sib3 pref VDD bias_unit5
xmib3_6 sib3 pref VDD bias_unit5
xmib3_7 sib3 pref VDD bias_unit5
xcib3 IB3 pcas sib3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA

xmid2_1 sid2 pref VDD bias_unit5
xcid2 ID2 pcas sid2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.714 uA, +0.6%

xmid3_1 sid3 pref VDD bias_unit5
xmid3_2 sid3 pref VDD bias_unit5
xmid3_s1 sid3 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmid3_s2 sid3 pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcid3 ID3 pcas sid3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.714 uA, +0.25%
.ends bias
