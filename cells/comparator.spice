.subckt comparator VDD VSS INP INN CLK Q QB

* STRONGARM LATCH
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate while CLK is high
xinp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 for 5.6 mV of pair offset sigma, against 29 mV at 1 by 0.15
xinn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm outm outp dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outm falls when INP > INN
xnp outp outm dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm outm outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um latch, less load than 4 um and faster at ss_cold
xpp outp outm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICKBACK COMPENSATION
* An NMOS with source and drain on CLK hangs on each input, and its channel charge moves against the
* charge that the pair draws at both clock edges. Its width nulls the decision offset with VCMB and V3
* at their own impedances rather than the charge. The pair draws 4.8 fC at evaluation and returns
* 4.1 fC at reset, so no width cancels both edges, and about 2 fC remains on each input at each edge.
xkp CLK INP CLK VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.3 ad=0.551 as=0.551 pd=4.38 ps=4.38
xkn CLK INN CLK VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.3 ad=0.551 as=0.551 pd=4.38 ps=4.38

* RESET SWITCHES
xrom outm CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of a few fF, far inside the half clock
xrop outp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Inverters sit between the latch and the NAND gates because the NAND input capacitance depends on
* the stored state. Driven directly, it gave the latch more than 1 mV of hysteresis.
xbm1 om outm VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small first stage, light load on the latch
xbm2 om outm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbm3 sn om VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND input
xbm4 sn om VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1 op outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2 op outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3 rn op VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4 rn op VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND SR LATCH
xq1 Q sn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock generator's bit decode and DOUT buffer
xq2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 Q sn sq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4 sq QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb1 QB rn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb3 QB rn sqb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb4 sqb Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
