* The SAR ADC sampling both pins at 1 kS/s, on the func bench's edges (doc/benches.md).
* Track while CLK is high (to k ms + 0.5 ms), the sampling edge at k ms + 0.5 ms (10 ns), hold,
* track again from k + 1 ms; reset to VREF from k + 0.9 to k + 0.99 ms. Each clock starts at its
* DC value, which the operating point takes: a clock 0 V at t = 0 against VDD at the operating
* point held the transient at 0.1 us steps (doc/notes.md). Needs benches/inc/adc.sp.
Vclk clk 0 DC {vdd} PULSE({vdd} 0 0.5m 10n 10n 0.49999m 1m)
Vclkb clkb 0 DC 0 PULSE(0 {vdd} 0.5m 10n 10n 0.49999m 1m)
Vrst rst 0 DC 0 PULSE(0 {vdd} 0.9m 10n 10n 0.08999m 1m)
Vrstb rstb 0 DC {vdd} PULSE({vdd} 0 0.9m 10n 10n 0.08999m 1m)
Vref vref 0 0.75
XADCP vdd outp sp clk clkb rst rstb vref adc_side
XADCN vdd outn sn clk clkb rst rstb vref adc_side
