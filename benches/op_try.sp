op timing probe
Vdd vdd 0 {vdd}
Vpd vpd 0 3.0
Iin vpd in 300u
Cpd vpd in 5p
Cload out 0 1p
Xdut vdd 0 in out iv_converter
.control
set num_threads=1
op
rusage totiter time
print v(out) v(xdut.g) v(xdut.a)
.endc
.end
