* STAND-IN BIAS CELL AND LOADS
* IB1 rises as sign_ib1*10u*(1 - exp(-(t - delay_ib1)/tau_ib1)*cos(2*pi*ring_ib1*(t - delay_ib1)))
* after delay_ib1, set by global parameters; the other outputs and the loads are resistors.
.subckt bias VDD VSS IBIAS IB1 IB2 IB3 ID2 ID3
rmaster IBIAS VSS 10k
bib1 VDD IB1 i = sign_ib1*10u*u(time - delay_ib1)*(1 - exp(-(time - delay_ib1)/tau_ib1)*cos(2*3.14159265*ring_ib1*(time - delay_ib1)))
rib2 IB2 VSS 100k
rib3 IB3 VSS 100k
rid2 ID2 VSS 100k
rid3 ID3 VSS 100k
.ends

.subckt ota_miller VDD VSS INP INN OUT IB
rib IB VSS 10k
rout OUT VSS 1meg
.ends

.subckt int_rc VDD VSS VIN VG OUT VCM RST RSTB IB rlen=99.39 cside=11.23
rib IB VSS 10k
rvg VG VSS 1meg
rout OUT VSS 1meg
.ends

.subckt dac_rz VDD VSS IREF P2D P2DB P2X P2XB OUT DUMP
rref IREF VSS 10k
.ends
