.subckt zanscr VDD VSS IIN VREF IBIAS CLK RST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT

* BIAS AND REFERENCES
xbias VDD VSS IBIAS IB1 IB2 IB3 ID2 ID3 bias
xladder VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VH VL VCMX VCMA VCMB ref_ladder

* CLOCKS AND QUANTIZER
xclock VDD VSS CLK RST Q QB PC P1 P1B P2D P2DB P2X P2XB P2DL P2DLB P2XL P2XLB RSTI RSTIB DOUT clockgen
xquant VDD VSS VCMB V3 PC Q QB comparator

* FIRST INTEGRATOR AND SCR-DAC
xcore VDD VSS VH VL VCMX VCMA IIN V1 RSTI RSTIB P1 P1B P2D P2DB P2X P2XB P2DL P2DLB P2XL P2XLB IB1 zanscr_core

* INTEGRATORS 2 AND 3
xint2 VDD VSS V1 VG2 V2 VCMB RSTI RSTIB IB2 int_rc
xint3 VDD VSS V2 VG3 V3 VCMB RSTI RSTIB IB3 int_rc cside=10.67 ; 234 fF

* RETURN-TO-ZERO DACS
* DAC3 gets the phase pairs swapped, so it pulls from VG3 when D = 1
xdac2 VDD VSS ID2 P2D P2DB P2X P2XB VG2 VCMB dac_rz
xdac3 VDD VSS ID3 P2X P2XB P2D P2DB VG3 VCMB dac_rz

* ESTIMATED WIRE LOADS
cw_p1 P1 VSS 15f
cw_p1b P1B VSS 15f
cw_p2d P2D VSS 20f
cw_p2db P2DB VSS 20f
cw_p2x P2X VSS 20f
cw_p2xb P2XB VSS 20f
cw_p2dl P2DL VSS 15f
cw_p2dlb P2DLB VSS 15f
cw_p2xl P2XL VSS 15f
cw_p2xlb P2XLB VSS 15f
cw_v1 V1 VSS 10f
cw_v2 V2 VSS 10f
cw_v3 V3 VSS 10f
cw_vcmb VCMB VSS 20f
.ends zanscr
