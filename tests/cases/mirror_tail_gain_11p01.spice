* stand-in for mn_mirror_tail: the output copies 11.01 times the reference current
.subckt mn_mirror_tail D1 D2 S VSS
Rdiode D1 sense 100k
Vsense sense S 0
Fout D2 S Vsense 11.01
.ends mn_mirror_tail
