* FOLDED-CASCODE OTA
.subckt int_rc_ota VDD VSS INP INN OUT IB

* bias from IB
xib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=2 m=4 ad=0.226 as=0.226 pd=2.14 ps=2.14
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=2 m=24 ad=0.226 as=0.226 pd=2.14 ps=2.14 $ 30 uA
xsinkp vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=2 ad=0.226 as=0.226 pd=2.14 ps=2.14 $ 1.25 uA
xsinkc vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=2 ad=0.226 as=0.226 pd=2.14 ps=2.14 $ 1.25 uA

* VBP from a fold source replica under a cascode replica
xrept rept vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.81 l=1 ad=0.525 as=0.525 pd=4.2 ps=4.2 $ 1/16 of a fold source
xrepc vbp vbc rept VDD sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.682 as=0.682 pd=5.28 ps=5.28

* VBC sits one cascode Vsg below VDD - 0.25 V, which leaves the fold sources 0.25 V whatever the PMOS threshold.
xrb1 VDD rb VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xrb2 rb rbc VSS sky130_fd_pr__res_high_po w=0.35 l=99.39
xrepb vbc vbc rbc VDD sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 ad=0.682 as=0.682 pd=5.28 ps=5.28

* input pair
xinp fold1 INP tail VSS sky130_fd_pr__nfet_01v8 w=39.2 l=0.5 ad=11.37 as=11.37 pd=78.98 ps=78.98 $ gm/ID 21
xinn fold2 INN tail VSS sky130_fd_pr__nfet_01v8 w=39.2 l=0.5 ad=11.37 as=11.37 pd=78.98 ps=78.98

* fold sources and cascodes
xtop1 fold1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.81 l=1 m=16 ad=0.525 as=0.525 pd=4.2 ps=4.2 $ 20 uA
xtop2 fold2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.81 l=1 m=16 ad=0.525 as=0.525 pd=4.2 ps=4.2
xcas1 mirror vbc fold1 VDD sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 m=4 ad=0.682 as=0.682 pd=5.28 ps=5.28 $ 5 uA
xcas2 OUT vbc fold2 VDD sky130_fd_pr__pfet_01v8 w=2.35 l=0.5 m=4 ad=0.682 as=0.682 pd=5.28 ps=5.28

* output mirror
xmir1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmir2 OUT mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* load capacitor, sets the loop unity gain
xcl OUT VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 fF
.ends

* INPUT RESISTOR, INTEGRATING CAPACITOR AND RESET
.subckt int_rc_net VDD VSS VIN VG OUT RST RSTB rlen=99.39 cside=11.23
xr1 VIN r1 VSS sky130_fd_pr__res_high_po w=0.35 l={rlen}
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l={rlen}
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l={rlen}
xr4 r3 VG VSS sky130_fd_pr__res_high_po w=0.35 l={rlen}
xc OUT VG sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xrstn VG RST OUT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstp VG RSTB OUT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* INTEGRATOR
* Defaults are integrator 2 (400 kOhm, 259 fF). Integrator 3 takes rlen=99.39 cside=10.67 (400 kOhm, 234 fF).
.subckt int_rc VDD VSS VIN VG OUT VCM RST RSTB IB rlen=99.39 cside=11.23
xota VDD VSS VCM VG OUT IB int_rc_ota
xnet VDD VSS VIN VG OUT RST RSTB int_rc_net rlen={rlen} cside={cside}
.ends
