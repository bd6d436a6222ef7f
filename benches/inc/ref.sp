* IREF: the SoC's 2 nA PTAT reference, switched on by node irefen (doc/benches.md).
Biref vdd iref I = 2n*(temper + 273.15)/300.15*v(irefen)
Riref vdd iref 1T
