* habgmc: fifth-order Butterworth ladder low-pass, 250 Hz, fully differential (doc/design.md).

.subckt habgmc VDD VSS INP INN OUTP OUTN VCM IREF T0 T1 T2 T3 FSET PD
XCORE VDD VSS INP INN OUTP OUTN VCM IREF T0 T1 T2 T3 FSET PD CM1 CM2 CM3 CM4 CM5 CM1 CM2 CM3 CM4 CM5
+ VDD VDD habgmc_core
.ends habgmc

* the filter with each cmfb loop and the bias and buffer supplies on ports of their own (stb, power)
.subckt habgmc_core VDD VSS INP INN OUTP OUTN VCM IREF T0 T1 T2 T3 FSET PD
+ CMO1 CMO2 CMO3 CMO4 CMO5 CMI1 CMI2 CMI3 CMI4 CMI5 VDDB VDDF

* ---- bias, and the FSET and PD logic: FSI = FSET or PD, VPR = not FSI, PDB = not PD ----
XBIAS VDDB VSS IREF T0 T1 T2 T3 FSET PD VBP VQ VCM VBN VPR FSI PDB bias_trim

* ---- input switches: OTA1's signal inputs SP, SN follow the pins, or are joined while FSI is high ----
XSW VDD VSS INP INN SP SN FSI VPR in_switch

* ---- the five integrators: OTA k sums its four units onto C_k; a negative unit swaps P and N ----
*     VDD VSS I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBP VQ VPR CMC FS (FS: FSI)
XOTA1 VDD VSS SP SN SP SN V1N V1P V2N V2P V1P V1N VBP VQ VPR CMI1 FSI mibd_ota
XOTA2 VDD VSS V1P V1N V1P V1N V3N V3P V3N V3P V2P V2N VBP VQ VPR CMI2 FSI mibd_ota
XOTA3 VDD VSS V2P V2N V2P V2N V4N V4P V4N V4P V3P V3N VBP VQ VPR CMI3 FSI mibd_ota
XOTA4 VDD VSS V3P V3N V3P V3N V5N V5P V5N V5P V4P V4N VBP VQ VPR CMI4 FSI mibd_ota
XOTA5 VDD VSS V4P V4N V4P V4N V5N V5P V5N V5P V5P V5N VBP VQ VPR CMI5 FSI mibd_ota
XCM1 VDD VSS V1P V1N VCM VBP CMO1 PD PDB cmfb
XCM2 VDD VSS V2P V2N VCM VBP CMO2 PD PDB cmfb
XCM3 VDD VSS V3P V3N VCM VBP CMO3 PD PDB cmfb
XCM4 VDD VSS V4P V4N VCM VBP CMO4 PD PDB cmfb
XCM5 VDD VSS V5P V5N VCM VBP CMO5 PD PDB cmfb

* ---- floating integrating capacitors, C_k less the node's own load, two anti-parallel halves ----
* sized on the model for a Butterworth at 250 Hz (tools/size_ladder.py, doc/model.md):
* C_k is the node's whole capacitance; its load is every other capacitance that the model
* measures at the node (unit inputs, cancellation pairs, OTA output, cmfb, buffer, wires)
* C1: 2.370 pF node, 1.927 pF of loads -> 0.443 pF: 2 x 0.222 pF, 10.37 um square
XC1A V1P V1N sky130_fd_pr__cap_mim_m3_1 w=10.37 l=10.37
XC1B V1N V1P sky130_fd_pr__cap_mim_m3_1 w=10.37 l=10.37
* C2: 9.043 pF node, 1.966 pF of loads -> 7.076 pF: 2 x 3.538 pF, 41.91 um square
XC2A V2P V2N sky130_fd_pr__cap_mim_m3_1 w=41.91 l=41.91
XC2B V2N V2P sky130_fd_pr__cap_mim_m3_1 w=41.91 l=41.91
* C3: 11.295 pF node, 2.256 pF of loads -> 9.039 pF: 2 x 4.520 pF, 47.39 um square
XC3A V3P V3N sky130_fd_pr__cap_mim_m3_1 w=47.39 l=47.39
XC3B V3N V3P sky130_fd_pr__cap_mim_m3_1 w=47.39 l=47.39
* C4: 6.094 pF node, 2.256 pF of loads -> 3.837 pF: 2 x 1.919 pF, 30.82 um square
XC4A V4P V4N sky130_fd_pr__cap_mim_m3_1 w=30.82 l=30.82
XC4B V4N V4P sky130_fd_pr__cap_mim_m3_1 w=30.82 l=30.82
* C5: 3.953 pF node, 2.143 pF of loads -> 1.810 pF: 2 x 0.905 pF, 21.12 um square
XC5A V5P V5N sky130_fd_pr__cap_mim_m3_1 w=21.12 l=21.12
XC5B V5N V5P sky130_fd_pr__cap_mim_m3_1 w=21.12 l=21.12

* ---- bridge cancellation (design review R28): each OTA's summing gate and well join the
*      nets its units read; the same capacitance the other way round takes the bridge back
*      in the differential mode; each side two anti-parallel halves ----
* SP/SN-V1 through OTA1: bridge 0.562 pF a side (P to N) -> SP-V1P and SN-V1N, 0.562 pF each: 2 x 0.281 pF, 11.70 um square
XKS1PA SP V1P sky130_fd_pr__cap_mim_m3_1 w=11.70 l=11.70
XKS1PB V1P SP sky130_fd_pr__cap_mim_m3_1 w=11.70 l=11.70
XKS1NA SN V1N sky130_fd_pr__cap_mim_m3_1 w=11.70 l=11.70
XKS1NB V1N SN sky130_fd_pr__cap_mim_m3_1 w=11.70 l=11.70
* SP/SN-V2 through OTA1: bridge 0.526 pF a side (P to N) -> SP-V2P and SN-V2N, 0.526 pF each: 2 x 0.263 pF, 11.31 um square
XKS2PA SP V2P sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
XKS2PB V2P SP sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
XKS2NA SN V2N sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
XKS2NB V2N SN sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
* V1-V2 through OTA1: bridge 0.265 pF a side (P to P) -> V1P-V2N and V1N-V2P, 0.265 pF each: 2 x 0.132 pF, 7.98 um square
XK12PA V1P V2N sky130_fd_pr__cap_mim_m3_1 w=7.98 l=7.98
XK12PB V2N V1P sky130_fd_pr__cap_mim_m3_1 w=7.98 l=7.98
XK12NA V1N V2P sky130_fd_pr__cap_mim_m3_1 w=7.98 l=7.98
XK12NB V2P V1N sky130_fd_pr__cap_mim_m3_1 w=7.98 l=7.98
* V1-V3 through OTA2: bridge 1.051 pF a side (P to N) -> V1P-V3P and V1N-V3N, 1.051 pF each: 2 x 0.526 pF, 16.06 um square
XK13PA V1P V3P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK13PB V3P V1P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK13NA V1N V3N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK13NB V3N V1N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
* V2-V4 through OTA3: bridge 1.051 pF a side (P to N) -> V2P-V4P and V2N-V4N, 1.051 pF each: 2 x 0.526 pF, 16.06 um square
XK24PA V2P V4P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK24PB V4P V2P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK24NA V2N V4N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK24NB V4N V2N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
* V3-V5 through OTA4: bridge 1.051 pF a side (P to N) -> V3P-V5P and V3N-V5N, 1.051 pF each: 2 x 0.526 pF, 16.06 um square
XK35PA V3P V5P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK35PB V5P V3P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK35NA V3N V5N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK35NB V5N V3N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
* V4-V5 through OTA5: bridge 1.051 pF a side (P to N) -> V4P-V5P and V4N-V5N, 1.051 pF each: 2 x 0.526 pF, 16.06 um square
XK45PA V4P V5P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK45PB V5P V4P sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK45NA V4N V5N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06
XK45NB V5N V4N sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06

* ---- output buffer to the ADC ----
XBUF VDDF VSS V5P V5N OUTP OUTN VBN PD sf_buffer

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
