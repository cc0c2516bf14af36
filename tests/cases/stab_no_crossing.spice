* buffer_stab stand-in: the buffer's gain falls to 0.5 at the G of 150 uA, so that point has no 0 dB crossing
.subckt iv_converter VDD VSS IN OUT
Vhold IN VSS 1
* the photocurrent in units of 10 nA
Bsense sense VSS V = 1e8*i(Vhold)
Bgate G VSS V = pwl(v(sense), 1,2.15, 3000,1.3, 10000,1.1, 15000,1.0, 20000,0.9, 30000,0.7)
Bsource A VSS V = v(G)
Vout OUT VSS 1.5
Xref VREF VSS standin_ref
.ends iv_converter

.subckt standin_ref VREF VSS
Vtap TAP VSS 2.2
Rfilter TAP VREF 1meg
.ends standin_ref

.subckt dcpath IN A NW VSS
Rpath IN A 1k
.ends dcpath

* DC gain 1000 but 0.5 near G = 1 V, first pole 10 kHz, second pole set by the level of INP
.subckt iv_buffer VDD VSS INP INN OUT VBN VBP
Bfirst VSS first I = 1m*pwl(v(INP), 0.7,1, 0.95,1, 0.96,0.0005, 1.04,0.0005, 1.05,1, 2.15,1)*(v(INP) - v(INN))
Rfirst first VSS 1meg
Cfirst first VSS 15.915p
Bsecond VSS second I = 2*pi*1e-12*pwl(v(INP), 0.7,40e6, 0.9,30e6, 1.0,35e6, 1.1,40e6, 1.3,45e6, 2.15,20e6)*(v(first) - v(second))
Csecond second VSS 1p
Eout OUT VSS second VSS 1
.ends iv_buffer
