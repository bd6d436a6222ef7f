* One side of the SAR ADC's input as habgmc sees it: a kit transmission gate (nfet_01v8 W 1,
* pfet_01v8 W 2, L 0.15) from the pin to the 2 pF sampling capacitor, closed while CLK is high
* (track), and a second one that resets the capacitor to the ADC's fixed nominal common mode VREF
* while RST is high (late in hold, after the conversion). The capacitor is the ADC's, outside the IP.
.subckt adc_side VDD IN S CLK CLKB RST RSTB VREF
XTN IN CLK S 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP IN CLKB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN VREF RST S 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP VREF RSTB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CS S 0 2p
.ends adc_side
