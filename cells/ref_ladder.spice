* Written by design/size_ladder.py --netlist for a centre V_FS of 0.2627 V; edit the script, not this file.
.subckt ref_ladder VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VH VL VCMX VCMA VCMB

* LADDER, 300 UA
xrtop VREF h31 sky130_fd_pr__res_generic_po w=20.00 l=199.89 $ 483.1 Ohm
xrmidh h0 VCMX sky130_fd_pr__res_generic_po w=20.00 l=154.82 $ 374.2 Ohm
xrmidl VCMX l0 sky130_fd_pr__res_generic_po w=20.00 l=154.82
xrbot l31 VSS sky130_fd_pr__res_generic_po w=10.00 l=514.34 $ 2493.1 Ohm

* TRIM STRINGS, 2 X 31 UNITS OF 4.282 OHM AND 400 UM2
* Code k takes h_k above VCMX and l_k below it, so the two taps move apart by one unit each per code.
xuh0 h1 h0 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh1 h2 h1 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh2 h3 h2 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh3 h4 h3 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh4 h5 h4 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh5 h6 h5 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh6 h7 h6 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh7 h8 h7 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh8 h9 h8 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh9 h10 h9 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh10 h11 h10 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh11 h12 h11 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh12 h13 h12 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh13 h14 h13 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh14 h15 h14 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh15 h16 h15 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh16 h17 h16 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh17 h18 h17 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh18 h19 h18 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh19 h20 h19 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh20 h21 h20 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh21 h22 h21 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh22 h23 h22 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh23 h24 h23 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh24 h25 h24 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh25 h26 h25 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh26 h27 h26 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh27 h28 h27 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh28 h29 h28 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh29 h30 h29 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xuh30 h31 h30 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul0 l0 l1 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul1 l1 l2 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul2 l2 l3 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul3 l3 l4 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul4 l4 l5 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul5 l5 l6 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul6 l6 l7 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul7 l7 l8 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul8 l8 l9 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul9 l9 l10 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul10 l10 l11 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul11 l11 l12 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul12 l12 l13 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul13 l13 l14 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul14 l14 l15 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul15 l15 l16 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul16 l16 l17 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul17 l17 l18 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul18 l18 l19 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul19 l19 l20 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul20 l20 l21 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul21 l21 l22 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul22 l22 l23 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul23 l23 l24 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul24 l24 l25 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul25 l25 l26 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul26 l26 l27 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul27 l27 l28 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul28 l28 l29 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul29 l29 l30 sky130_fd_pr__res_generic_po w=67.13 l=5.96
xul30 l30 l31 sky130_fd_pr__res_generic_po w=67.13 l=5.96

* LOWER SELECTION TREE
* Low-threshold NMOS pass switches, on VL between 0.75 and 0.79 V. They carry the DAC's 750 nA, so
* their width keeps the code-dependent part of that drop under a tenth of a step.
xsl0_0 l0 trim0_b sl0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_1 l1 trim0_t sl0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_2 l2 trim0_b sl0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_3 l3 trim0_t sl0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_4 l4 trim0_b sl0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_5 l5 trim0_t sl0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_6 l6 trim0_b sl0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_7 l7 trim0_t sl0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_8 l8 trim0_b sl0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_9 l9 trim0_t sl0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_10 l10 trim0_b sl0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_11 l11 trim0_t sl0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_12 l12 trim0_b sl0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_13 l13 trim0_t sl0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_14 l14 trim0_b sl0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_15 l15 trim0_t sl0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_16 l16 trim0_b sl0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_17 l17 trim0_t sl0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_18 l18 trim0_b sl0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_19 l19 trim0_t sl0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_20 l20 trim0_b sl0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_21 l21 trim0_t sl0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_22 l22 trim0_b sl0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_23 l23 trim0_t sl0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_24 l24 trim0_b sl0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_25 l25 trim0_t sl0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_26 l26 trim0_b sl0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_27 l27 trim0_t sl0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_28 l28 trim0_b sl0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_29 l29 trim0_t sl0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_30 l30 trim0_b sl0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl0_31 l31 trim0_t sl0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_0 sl0_0 trim1_b sl1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_1 sl0_1 trim1_t sl1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_2 sl0_2 trim1_b sl1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_3 sl0_3 trim1_t sl1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_4 sl0_4 trim1_b sl1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_5 sl0_5 trim1_t sl1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_6 sl0_6 trim1_b sl1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_7 sl0_7 trim1_t sl1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_8 sl0_8 trim1_b sl1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_9 sl0_9 trim1_t sl1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_10 sl0_10 trim1_b sl1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_11 sl0_11 trim1_t sl1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_12 sl0_12 trim1_b sl1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_13 sl0_13 trim1_t sl1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_14 sl0_14 trim1_b sl1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl1_15 sl0_15 trim1_t sl1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_0 sl1_0 trim2_b sl2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_1 sl1_1 trim2_t sl2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_2 sl1_2 trim2_b sl2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_3 sl1_3 trim2_t sl2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_4 sl1_4 trim2_b sl2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_5 sl1_5 trim2_t sl2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_6 sl1_6 trim2_b sl2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl2_7 sl1_7 trim2_t sl2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl3_0 sl2_0 trim3_b sl3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl3_1 sl2_1 trim3_t sl3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl3_2 sl2_2 trim3_b sl3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl3_3 sl2_3 trim3_t sl3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl4_0 sl3_0 trim4_b VL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsl4_1 sl3_1 trim4_t VL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* UPPER SELECTION TREE
* Low-threshold PMOS with their wells on VREF, because VH sits between 1.01 and 1.05 V, where an NMOS
* with 1.7 V on its gate is nearly off at ss_cold. An 80 um switch holds the tree near 0.7 kOhm there.
xsh0_0 h0 trim0_t sh0_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_1 h1 trim0_b sh0_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_2 h2 trim0_t sh0_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_3 h3 trim0_b sh0_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_4 h4 trim0_t sh0_2 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_5 h5 trim0_b sh0_2 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_6 h6 trim0_t sh0_3 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_7 h7 trim0_b sh0_3 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_8 h8 trim0_t sh0_4 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_9 h9 trim0_b sh0_4 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_10 h10 trim0_t sh0_5 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_11 h11 trim0_b sh0_5 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_12 h12 trim0_t sh0_6 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_13 h13 trim0_b sh0_6 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_14 h14 trim0_t sh0_7 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_15 h15 trim0_b sh0_7 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_16 h16 trim0_t sh0_8 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_17 h17 trim0_b sh0_8 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_18 h18 trim0_t sh0_9 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_19 h19 trim0_b sh0_9 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_20 h20 trim0_t sh0_10 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_21 h21 trim0_b sh0_10 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_22 h22 trim0_t sh0_11 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_23 h23 trim0_b sh0_11 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_24 h24 trim0_t sh0_12 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_25 h25 trim0_b sh0_12 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_26 h26 trim0_t sh0_13 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_27 h27 trim0_b sh0_13 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_28 h28 trim0_t sh0_14 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_29 h29 trim0_b sh0_14 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_30 h30 trim0_t sh0_15 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh0_31 h31 trim0_b sh0_15 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_0 sh0_0 trim1_t sh1_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_1 sh0_1 trim1_b sh1_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_2 sh0_2 trim1_t sh1_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_3 sh0_3 trim1_b sh1_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_4 sh0_4 trim1_t sh1_2 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_5 sh0_5 trim1_b sh1_2 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_6 sh0_6 trim1_t sh1_3 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_7 sh0_7 trim1_b sh1_3 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_8 sh0_8 trim1_t sh1_4 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_9 sh0_9 trim1_b sh1_4 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_10 sh0_10 trim1_t sh1_5 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_11 sh0_11 trim1_b sh1_5 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_12 sh0_12 trim1_t sh1_6 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_13 sh0_13 trim1_b sh1_6 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_14 sh0_14 trim1_t sh1_7 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh1_15 sh0_15 trim1_b sh1_7 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_0 sh1_0 trim2_t sh2_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_1 sh1_1 trim2_b sh2_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_2 sh1_2 trim2_t sh2_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_3 sh1_3 trim2_b sh2_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_4 sh1_4 trim2_t sh2_2 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_5 sh1_5 trim2_b sh2_2 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_6 sh1_6 trim2_t sh2_3 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh2_7 sh1_7 trim2_b sh2_3 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh3_0 sh2_0 trim3_t sh3_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh3_1 sh2_1 trim3_b sh3_0 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh3_2 sh2_2 trim3_t sh3_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh3_3 sh2_3 trim3_b sh3_1 VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh4_0 sh3_0 trim4_t VH VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh4_1 sh3_1 trim4_b VH VREF sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58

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
xrfa VCMX VCMA sky130_fd_pr__res_generic_po w=2.00 l=80.66 $ 2 kOhm, 4 MHz with 20 pF
xrfb VCMX VCMB sky130_fd_pr__res_generic_po w=2.00 l=80.66 $ 2 kOhm, 8 MHz with 10 pF

* DECOUPLING
* PMOS capacitors with the well at VSS work in accumulation, so they keep their capacitance at 0.7 to 1.1 V.
xdx VSS VCMX VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF
xda VSS VCMA VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF
xdb VSS VCMB VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 pF
xdh VSS VH VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF
xdl VSS VL VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF

* WIRE LOADS
cw_vh VH VSS 20f $ route to the SCR-DAC
cw_vl VL VSS 20f $ route to the SCR-DAC
cw_vcmx VCMX VSS 20f $ route to the SCR-DAC
cw_vcma VCMA VSS 20f $ route to OTA1
cw_vcmb VCMB VSS 40f $ route to integrators 2 and 3 and the comparator
.ends
