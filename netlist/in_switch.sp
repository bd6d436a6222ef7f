* in_switch: OTA1's inputs from the pins, or joined to each other while FS (FSET or PD, from
* bias_trim) is high (doc/design.md).

.subckt in_switch VDD VSS INP INN SP SN FS VPR
* series: pin to OTA1 input, closed while FS is low (nfet gate VPR, pfet gate FS)
XSNP INP VPR SP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.5: off leakage near a pA, a few uV across the source's 1 MOhm
XSPP INP FS SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with the nfet ~100 kOhm on at 1.62 V: a pole far above 10 kHz
XSNN INN VPR SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPN INN FS SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short: SP to SN, closed while FS is high (nfet gate FS, pfet gate VPR)
XHN SP FS SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the series nfet: symmetric between SP and SN, so its edge charge is common mode
XHP SP VPR SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the series pfet: conducts near VDD, where the nfet cannot
CWSP SP VSS 5f  $ estimated wire loads
CWSN SN VSS 5f
.ends in_switch
