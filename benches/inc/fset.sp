* The one FSET length (the pin table; doc/overload.md): every bench that raises FSET holds it
* high for t_fset, after power-up, at wake-up and after an overload (doc/benches.md).
.param t_fset=10m
