* in_switch: the input switches of habgmc for fast settle (second review of the plan, case 3).
*
* While FSET is high the pseudo-resistors conduct and join each well to its inputs; with the
* preamplifier connected, the ladder would then settle onto the input's instantaneous value and
* C_G, C_B would freeze it as an offset when FSET falls (tens of mV, decaying over seconds).
* So while FSET is high OTA1's signal inputs (SP, SN) are parted from the pins (INP, INN) and
* joined to each other: the ladder settles onto a zero differential input. When FSET falls they
* part and rejoin the pins. VPR is FSET inverted (bias_trim's driver), so the series switches'
* nfets close only after VPR has risen, i.e. once the pseudo-resistors are off.
* SP and SN are not held at VCM: through OTA1's conducting bulk pseudo-resistors that would tie
* VCM to the ladder nodes V1 and V2, whose common mode the cmfbs set against VCM. The cmfb loops
* would then have no reference, and the OTAs' common-mode current would load VCM (a follower with
* a 1 nA pull-up): in the func bench VCM sat ~45 mV low for the whole of FSET and stepped back when
* FSET fell, and every well followed it (doc/notes.md). Joined, SP and SN take the ladder's
* common mode (VCM, through the cmfbs), and VCM carries no current; the cell has no VCM port.
*
* Transmission gates of kit devices; L 0.5 um keeps the open switches' leakage near a pA, a few
* uV across the preamplifier's 1 MOhm. The series gates' on-resistance (~100 kOhm at 1.62 V) adds
* to the source's 1 MOhm, a pole far above 10 kHz with OTA1's 0.9 pF of unit inputs.
* Junction areas W x 0.29 um; estimated wire load 5 fF on SP and SN.

.subckt in_switch VDD VSS INP INN SP SN FSET VPR
* series: pin to OTA1 input, closed while FSET is low (nfet gate VPR, pfet gate FSET)
XSNP INP VPR SP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP INP FSET SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNN INN VPR SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPN INN FSET SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short: SP to SN, closed while FSET is high (nfet gate FSET, pfet gate VPR)
XHN SP FSET SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the series nfet: symmetric between SP and SN, so its edge charge is common mode
XHP SP VPR SN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the series pfet: conducts near VDD, where the nfet cannot
CWSP SP VSS 5f
CWSN SN VSS 5f
.ends in_switch
