.subckt ref_ladder VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAP VCMX VCMA VCMB

* LADDER, 300 uA
xrtop VREF VCMX sky130_fd_pr__res_generic_po w=20 l=409.64 $ 990 Ohm
xrmid VCMX t0 sky130_fd_pr__res_generic_po w=20 l=226.36 $ 547.1 Ohm
xrbot t31 VSS sky130_fd_pr__res_generic_po w=10 l=393.40 $ 1907 Ohm

* TRIM STRING, 31 UNITS OF 17.6 OHM AND 400 UM2
xu0 t0 t1 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu1 t1 t2 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu2 t2 t3 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu3 t3 t4 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu4 t4 t5 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu5 t5 t6 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu6 t6 t7 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu7 t7 t8 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu8 t8 t9 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu9 t9 t10 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu10 t10 t11 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu11 t11 t12 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu12 t12 t13 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu13 t13 t14 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu14 t14 t15 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu15 t15 t16 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu16 t16 t17 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu17 t17 t18 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu18 t18 t19 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu19 t19 t20 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu20 t20 t21 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu21 t21 t22 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu22 t22 t23 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu23 t23 t24 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu24 t24 t25 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu25 t25 t26 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu26 t26 t27 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu27 t27 t28 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu28 t28 t29 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu29 t29 t30 sky130_fd_pr__res_generic_po w=33.11 l=12.08
xu30 t30 t31 sky130_fd_pr__res_generic_po w=33.11 l=12.08

* SELECTION TREE
* Low-threshold NMOS pass switches only. A PMOS with a threshold near 1 V never turns on between 0.57 and
* 0.74 V, and a standard NMOS is nearly off at 0.74 V with 1.7 V on its gate at ss_cold.
xs0_0 t0 trim0_b s0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_1 t1 trim0_t s0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_2 t2 trim0_b s0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_3 t3 trim0_t s0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_4 t4 trim0_b s0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_5 t5 trim0_t s0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_6 t6 trim0_b s0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_7 t7 trim0_t s0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_8 t8 trim0_b s0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_9 t9 trim0_t s0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_10 t10 trim0_b s0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_11 t11 trim0_t s0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_12 t12 trim0_b s0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_13 t13 trim0_t s0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_14 t14 trim0_b s0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_15 t15 trim0_t s0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_16 t16 trim0_b s0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_17 t17 trim0_t s0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_18 t18 trim0_b s0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_19 t19 trim0_t s0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_20 t20 trim0_b s0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_21 t21 trim0_t s0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_22 t22 trim0_b s0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_23 t23 trim0_t s0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_24 t24 trim0_b s0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_25 t25 trim0_t s0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_26 t26 trim0_b s0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_27 t27 trim0_t s0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_28 t28 trim0_b s0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_29 t29 trim0_t s0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_30 t30 trim0_b s0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0_31 t31 trim0_t s0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_0 s0_0 trim1_b s1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_1 s0_1 trim1_t s1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_2 s0_2 trim1_b s1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_3 s0_3 trim1_t s1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_4 s0_4 trim1_b s1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_5 s0_5 trim1_t s1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_6 s0_6 trim1_b s1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_7 s0_7 trim1_t s1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_8 s0_8 trim1_b s1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_9 s0_9 trim1_t s1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_10 s0_10 trim1_b s1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_11 s0_11 trim1_t s1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_12 s0_12 trim1_b s1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_13 s0_13 trim1_t s1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_14 s0_14 trim1_b s1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1_15 s0_15 trim1_t s1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_0 s1_0 trim2_b s2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_1 s1_1 trim2_t s2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_2 s1_2 trim2_b s2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_3 s1_3 trim2_t s2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_4 s1_4 trim2_b s2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_5 s1_5 trim2_t s2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_6 s1_6 trim2_b s2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2_7 s1_7 trim2_t s2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3_0 s2_0 trim3_b s3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3_1 s2_1 trim3_t s3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3_2 s2_2 trim3_b s3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3_3 s2_3 trim3_t s3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs4_0 s3_0 trim4_b VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs4_1 s3_1 trim4_t VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TRIM BUFFERS
xbn0a trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp0a trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0b trim0_t trim0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp0b trim0_t trim0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1a trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp1a trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1b trim1_t trim1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp1b trim1_t trim1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2a trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2a trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2b trim2_t trim2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2b trim2_t trim2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3a trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp3a trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3b trim3_t trim3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp3b trim3_t trim3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4a trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp4a trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4b trim4_t trim4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp4b trim4_t trim4_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE FILTERS
xrfa VCMX VCMA sky130_fd_pr__res_generic_po w=2 l=80.66 $ 2 kOhm, 4 MHz with 20 pF
xrfb VCMX VCMB sky130_fd_pr__res_generic_po w=2 l=80.66 $ 2 kOhm, 8 MHz with 10 pF

* DECOUPLING
* PMOS capacitors with the well at VSS work in accumulation, so they keep their capacitance at 0.5 to 0.9 V.
xdx VSS VCMX VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF
xda VSS VCMA VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF
xdb VSS VCMB VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 pF
xdt VSS VTAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF

* WIRE LOADS
cw_vtap VTAP VSS 20f            $ route to the SCR-DAC
cw_vcmx VCMX VSS 20f            $ route to the SCR-DAC
cw_vcma VCMA VSS 20f            $ route to OTA1
cw_vcmb VCMB VSS 40f            $ route to integrators 2 and 3 and the comparator
.ends
