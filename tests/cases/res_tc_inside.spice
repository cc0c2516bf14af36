* res_tc_units stand-in: the narrow unit 0.48% above the card at tt, 85 C, the wide one 0.48% below
.subckt res_tc_units NARROW WIDE VSS
Rnarrow NARROW VSS 17323.0
Rwide WIDE VSS 12715.2
.ends res_tc_units
