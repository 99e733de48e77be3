.subckt dac_rz VDD VSS IREF P2D P2DB P2X P2XB OUT DUMP

* REFERENCE
* Every NMOS is a self-cascode pair on the IREF gate line. The wide top device holds the long bottom
* device at nearly the same drain voltage in every branch, which keeps the 1:1 ratios within 1%.
xnref0 IREF IREF nrefs VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ W/L 16 times the bottom
xnref1 nrefs IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=4 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ gm/ID 10 at 2 uA
xnmir0 pref IREF nmirs VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnmir1 nmirs IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=4 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 12.5 for headroom at 1.7 V

* SOURCE AND SINK
xpsrc psrc pref VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnsnk0 nsnk IREF nsnks VSS sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnsnk1 nsnks IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=4 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* STEERING SWITCHES
xpout OUT P2DB psrc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inject while P2D is high
xpdump DUMP P2D psrc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnout OUT P2X nsnk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull while P2X is high
xndump DUMP P2XB nsnk VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
