.subckt zanscr_core VDD VSS VH VL VCMX VCMA IIN V1 RST RSTB P1 P1B P2D P2DB P2X P2XB P2DL P2DLB P2XL P2XLB IB1

* OTA1
xota VDD VSS VCMA IIN V1 IB1 ota_miller

* C_I, 40 UNITS OF 62.5 FF
xci1 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci2 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci3 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci4 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci5 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci6 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci7 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci8 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci9 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci10 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci11 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci12 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci13 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci14 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci15 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci16 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci17 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci18 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci19 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci20 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci21 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci22 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci23 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci24 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci25 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci26 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci27 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci28 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci29 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci30 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci31 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci32 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci33 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci34 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci35 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci36 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci37 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci38 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci39 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xci40 IIN V1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* C_I RESET
* The gate sits on the V1 side so that its leakage and release charge reach IIN only through the resistor.
xnrst V1 RST nrst VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 23 kohm at 0.9 V, ss_cold
xprst V1 RSTB nrst VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrrst nrst IIN VSS sky130_fd_pr__res_high_po w=0.35 l=29.18 ; 30 kohm keeps C_I dominant above 2 MHz

* SCR-DAC
xdac VDD VSS VH VL VCMX IIN P1 P1B P2D P2DB P2X P2XB P2DL P2DLB P2XL P2XLB scr_dac

.ends zanscr_core
