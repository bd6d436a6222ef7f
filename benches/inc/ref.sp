* IREF: the SoC's 2 nA PTAT reference, switched on by node irefen (doc/benches.md).
Biref vdd iref I = 2n*(temper + 273.15)/300.15*v(irefen)
Riref vdd iref 1T
* The SoC's source saturates near VDD (a pfet mirror's output): with the filter in power-down its
* switch parts the pin from the reference, and the current returns to VDD here, not to VSS.
Direfc iref vdd direfc
.model direfc D(IS=1e-16)
