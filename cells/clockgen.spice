.subckt clockgen VDD VSS CLK RST Q QB PC P1 P1B P2D P2DB P2X P2XB P2DL P2DLB P2XL P2XLB RSTI RSTIB DOUT

* CLOCK INPUT
xin1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1
xna1n1 a1 ck na1_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1n2 na1_s p2off_d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1p1 a1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1p2 a1 p2off_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia1n a1n a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ fanout 3 into both drivers and the PC chain
xia1p a1n a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xib1n P1B a1n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 fF of SCR-DAC gate and wire
xib1p P1B a1n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xic1n a1p a1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic1p a1p a1n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xid1n P1 a1p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 fF of SCR-DAC gate and wire
xid1p P1 a1p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR CLOCK
xipc1n pcn a1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipc1p pcn a1n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipc2n PC pcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 fF of latch clock and wire
xipc2p PC pcn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1 RELEASE
* Phase 2 may start only after P1 itself has fallen and four long inverters have passed.
* They hold the gap above 0.5 ns at ff_hot.
xif1n p1off_0 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xif1p p1off_0 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl10n p1off_1 p1off_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl10p p1off_1 p1off_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl11n p1off_2 p1off_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl11p p1off_2 p1off_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl12n p1off_3 p1off_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl12p p1off_3 p1off_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl13n p1off_d p1off_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl13p p1off_d p1off_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE 2
xnb1n1 b1 ckb nb1_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1n2 nb1_s p1off_d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1p1 b1 ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1p2 b1 p1off_d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n ph2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2p ph2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT DECODE
* Q settles during phi1, while ph2 is low, so the gates need no retiming.
xndn1 dnd ph2 nd_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndn2 nd_s Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndp1 dnd ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndp2 dnd Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid2n dn dnd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xid2p dn dnd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xie2n P2DB dn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of SCR-DAC and dac_rz gates and wire
xie2p P2DB dn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xif2n dp dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xif2p dp dn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xig2n P2D dp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of SCR-DAC and dac_rz gates and wire
xig2p P2D dp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxn1 xnd ph2 nx_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxn2 nx_s QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxp1 xnd ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnxp2 xnd QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xix2n xn xnd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xix2p xn xnd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiy2n P2XB xn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of SCR-DAC and dac_rz gates and wire
xiy2p P2XB xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiz2n xp xn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiz2p xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiw2n P2X xp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF of SCR-DAC and dac_rz gates and wire
xiw2p P2X xp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATE PHASES
* The R_R-side gates of the SCR-DAC open about 2 ns after the VCMX-side gates. Each late phase is the
* OR of its early phase and a copy delayed by four long inverters, so it rises with the early phase
* and falls one delay later.

* late phi2 for the R_R side, D = 1
xlddl0n ldd0 dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 ns a stage at tt, L sets it
xlddl0p ldd0 dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlddl1n ldd1 ldd0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlddl1p ldd1 ldd0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlddl2n ldd2 ldd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlddl2p ldd2 ldd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlddl3n ld_dly ldd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlddl3p ld_dly ldd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xldnrn1 ld_or_b dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldnrn2 ld_or_b ld_dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldnrp1 ldnr_s dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xldnrp2 ld_or_b ld_dly ldnr_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xldan P2DL ld_or_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldap P2DL ld_or_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldbn ld_or ld_or_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldbp ld_or ld_or_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldcn P2DLB ld_or VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldcp P2DLB ld_or VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* late phi2 for the R_R side, D = 0
xlxdl0n lxd0 xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxdl0p lxd0 xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlxdl1n lxd1 lxd0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxdl1p lxd1 lxd0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlxdl2n lxd2 lxd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxdl2p lxd2 lxd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlxdl3n lx_dly lxd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxdl3p lx_dly lxd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlxnrn1 lx_or_b xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxnrn2 lx_or_b lx_dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlxnrp1 lxnr_s xn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlxnrp2 lx_or_b lx_dly lxnr_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlxan P2XL lx_or_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlxap P2XL lx_or_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlxbn lx_or lx_or_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlxbp lx_or lx_or_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlxcn P2XLB lx_or VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlxcp P2XLB lx_or VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASE 2 RELEASE
* Phase 1 waits for both late phases, so the gap holds whichever bit was decided.
xnr2n1 p2off_0 P2DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2n2 p2off_0 P2XL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2p1 nr2_s P2DL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnr2p2 p2off_0 P2XL nr2_s VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xidl20n p2off_1 p2off_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl20p p2off_1 p2off_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl21n p2off_2 p2off_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl21p p2off_2 p2off_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl22n p2off_3 p2off_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl22p p2off_3 p2off_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidl23n p2off_d p2off_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidl23p p2off_d p2off_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIT OUTPUT
xio1n qn Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xio1p qn Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xio2n DOUT qn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF pin and 20 fF of wire
xio2p DOUT qn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET BUFFERS
xir1n rstn RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xir1p rstn RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir2n RSTI rstn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three reset switches and wire
xir2p RSTI rstn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir3n rstp rstn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xir3p rstp rstn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir4n RSTIB rstp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three reset switches and wire
xir4p RSTIB rstp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
