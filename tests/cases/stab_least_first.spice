* buffer_stab stand-in: a two-pole buffer whose second pole is lowest at the G of 10 nA (least margin)
* and highest at the G of 300 uA (least bandwidth)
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

* DC gain 1000, first pole 10 kHz, second pole set by the level of INP
.subckt iv_buffer VDD VSS INP INN OUT VBN VBP
Gfirst VSS first INP INN 1m
Rfirst first VSS 1meg
Cfirst first VSS 15.915p
Bsecond VSS second I = 2*pi*1e-12*pwl(v(INP), 0.7,60e6, 0.9,30e6, 1.0,35e6, 1.1,40e6, 1.3,45e6, 2.15,20e6)*(v(first) - v(second))
Csecond second VSS 1p
Eout OUT VSS second VSS 1
.ends iv_buffer
