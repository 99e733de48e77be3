.subckt scr_dac VDD VSS VH VL VCMX VG P1 P1B P2D P2DB P2X P2XB P2DL P2DLB P2XL P2XLB

* C_R
* Two units, one each way round, so that plates A and B carry the same parasitics.
xcr1 pa pb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 ; 62.5 fF, plate A on top
xcr2 pb pa sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 ; 62.5 fF, plate B on top

* R_R AND ITS TWIN
* The VCMX-side gates reach VCMX through a resistor equal to R_R. Both gate pairs then see a plate on one
* side and a resistor on the other, so their channel charges cancel over process and temperature.
xrr nr VG VSS sky130_fd_pr__res_high_po w=0.35 l=2 ; 3 kohm, the gates add about 6 kohm at ss_cold
xrc nc VCMX VSS sky130_fd_pr__res_high_po w=0.35 l=2

* PHI1, PLATE A TO VH AND PLATE B TO VL
* Both plates get the same gate, so the charge it leaves on them differs only through VH - VL and
* adds no supply-dependent full-scale error. The PMOS carries VH (1.01 to 1.05 V) and the NMOS VL.
xpa pa P1B VH VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; with xna, 10 kohm at VH, ss_cold
xna pa P1 VH VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; its charge sets the offset balance
xnb pb P1 VL VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; with xpb, 6 kohm at VL, ss_cold
xpb pb P1B VL VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PHI2 WITH D = 1, PLATE A TO VCMX AND PLATE B TO R_R
* The R_R-side gates open about 2 ns after the VCMX-side gates, on P2DL or P2XL. With the other plate
* already floating, their channel charge returns through R_R to the virtual ground that gave it.
xnac pa P2D nc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3 kohm at 0.9 V, ss_cold
xpac pa P2DB nc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbr pb P2DL nr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbr pb P2DLB nr VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHI2 WITH D = 0, PLATE B TO VCMX AND PLATE A TO R_R
xnbc pb P2X nc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbc pb P2XB nc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnar pa P2XL nr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar pa P2XLB nr VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends scr_dac
