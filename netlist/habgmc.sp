* habgmc: fifth-order Butterworth ladder low-pass, 250 Hz, fully differential (doc/design.md).

.subckt habgmc VDD VSS INP INN OUTP OUTN VCM IREF T0 T1 T2 T3 FSET
XCORE VDD VSS INP INN OUTP OUTN VCM IREF T0 T1 T2 T3 FSET CM1 CM2 CM3 CM4 CM5 CM1 CM2 CM3 CM4 CM5
+ VDD VDD habgmc_core
.ends habgmc

* the filter with each cmfb loop and the bias and buffer supplies on ports of their own (stb, power)
.subckt habgmc_core VDD VSS INP INN OUTP OUTN VCM IREF T0 T1 T2 T3 FSET
+ CMO1 CMO2 CMO3 CMO4 CMO5 CMI1 CMI2 CMI3 CMI4 CMI5 VDDB VDDF

* ---- bias ----
XBIAS VDDB VSS IREF T0 T1 T2 T3 FSET VBP VQ VCM VBN VPR bias_trim

* ---- input switches: OTA1's signal inputs SP, SN follow the pins, or are joined while FSET is high ----
XSW VDD VSS INP INN SP SN FSET VPR in_switch

* ---- the five integrators: OTA k sums its four units onto C_k; a negative unit swaps P and N ----
*     VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS
XOTA1 VDD VSS SP SN SP SN V1N V1P V2N V2P V1P V1N VBP VQ VPR CMI1 FSET mibd_ota
XOTA2 VDD VSS V1P V1N V1P V1N V3N V3P V3N V3P V2P V2N VBP VQ VPR CMI2 FSET mibd_ota
XOTA3 VDD VSS V2P V2N V2P V2N V4N V4P V4N V4P V3P V3N VBP VQ VPR CMI3 FSET mibd_ota
XOTA4 VDD VSS V3P V3N V3P V3N V5N V5P V5N V5P V4P V4N VBP VQ VPR CMI4 FSET mibd_ota
XOTA5 VDD VSS V4P V4N V4P V4N V5N V5P V5N V5P V5P V5N VBP VQ VPR CMI5 FSET mibd_ota
XCM1 VDD VSS V1P V1N VCM VBP CMO1 cmfb
XCM2 VDD VSS V2P V2N VCM VBP CMO2 cmfb
XCM3 VDD VSS V3P V3N VCM VBP CMO3 cmfb
XCM4 VDD VSS V4P V4N VCM VBP CMO4 cmfb
XCM5 VDD VSS V5P V5N VCM VBP CMO5 cmfb

* ---- floating integrating capacitors, C_k less the node's own load, two anti-parallel halves ----
* C1: 2.017 pF node, 0.90 pF of loads -> 1.114 pF: 2 x 0.557 pF, 16.54 um square
XC1A V1P V1N sky130_fd_pr__cap_mim_m3_1 w=16.54 l=16.54
XC1B V1N V1P sky130_fd_pr__cap_mim_m3_1 w=16.54 l=16.54
* C2: 9.142 pF node, 0.90 pF of loads -> 8.239 pF: 2 x 4.120 pF, 45.24 um square
XC2A V2P V2N sky130_fd_pr__cap_mim_m3_1 w=45.24 l=45.24
XC2B V2N V2P sky130_fd_pr__cap_mim_m3_1 w=45.24 l=45.24
* C3: 11.338 pF node, 1.19 pF of loads -> 10.145 pF: 2 x 5.073 pF, 50.21 um square
XC3A V3P V3N sky130_fd_pr__cap_mim_m3_1 w=50.21 l=50.21
XC3B V3N V3P sky130_fd_pr__cap_mim_m3_1 w=50.21 l=50.21
* C4: 9.247 pF node, 1.19 pF of loads -> 8.054 pF: 2 x 4.027 pF, 44.72 um square
XC4A V4P V4N sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
XC4B V4N V4P sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
* C5: 3.814 pF node, 1.22 pF of loads -> 2.590 pF: 2 x 1.295 pF, 25.29 um square
XC5A V5P V5N sky130_fd_pr__cap_mim_m3_1 w=25.29 l=25.29
XC5B V5N V5P sky130_fd_pr__cap_mim_m3_1 w=25.29 l=25.29

* ---- output buffer to the ADC ----
XBUF VDDF VSS V5P V5N OUTP OUTN VBN sf_buffer

* ---- estimated wire loads between blocks: 10 fF per ladder node side, 20 fF per pin net ----
CWV1P V1P VSS 10f
CWV1N V1N VSS 10f
CWV2P V2P VSS 10f
CWV2N V2N VSS 10f
CWV3P V3P VSS 10f
CWV3N V3N VSS 10f
CWV4P V4P VSS 10f
CWV4N V4N VSS 10f
CWV5P V5P VSS 10f
CWV5N V5N VSS 10f
CWINP INP VSS 20f
CWINN INN VSS 20f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
.ends habgmc_core
