* One side of the SAR ADC's input: sampling switch, 2 pF, reset switch (doc/benches.md).
.subckt adc_side VDD IN S CLK CLKB RST RSTB VREF
XTN IN CLK S 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP IN CLKB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN VREF RST S 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP VREF RSTB S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CS S 0 2p
.ends adc_side
