* IREF: the SoC's 2 nA PTAT reference (2 nA x T / 300.15 K), sourced from VDD into the pin with
* 1 TOhm of output resistance; node irefen (0 to 1) switches it on.
Biref vdd iref I = 2n*(temper + 273.15)/300.15*v(irefen)
Riref vdd iref 1T
