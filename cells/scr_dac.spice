.subckt scr_dac VDD VSS VREF VTAP VCMX VG P1 P1B P2D P2DB P2X P2XB

* C_R AND R_R
xcr pa pb sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 ; 62.5 fF unit, plate A on top
xrr nr VG VSS sky130_fd_pr__res_high_po w=0.35 l=31.19 ; 32 kohm, tau 2 ns with C_R

* PHI1, PLATE A TO VREF AND PLATE B TO VTAP
xna pa P1 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only C_R to charge
xpa pa P1B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well on VDD, because plate A rises to 1.5 V for D = 0
xnb pb P1 VTAP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb pb P1B VTAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well on VDD, plate B rises above VTAP

* PHI2 WITH D = 1, PLATE A TO VCMX AND PLATE B TO R_R
xnac pa P2D VCMX VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low threshold, NMOS does most of the conduction
xpac pa P2DB VCMX VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; narrow against channel charge into R_R
xnbr pb P2D nr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbr pb P2DB nr VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHI2 WITH D = 0, PLATE B TO VCMX AND PLATE A TO R_R
xnbc pb P2X VCMX VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbc pb P2XB VCMX VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnar pa P2X nr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpar pa P2XB nr VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw_plate_a pa VSS 3f ; top plate route to four gates
cw_plate_b pb VSS 3f ; bottom plate route, junctions come from the gates
cw_rnode nr VSS 4f ; route to R_R

.ends scr_dac
