* res_tc_units stand-in: plain resistors 0.52% above the card at tt, 85 C (17240.29 and 12776.51 Ohm)
.subckt res_tc_units NARROW WIDE VSS
Rnarrow NARROW VSS 17329.9
Rwide WIDE VSS 12842.9
.ends res_tc_units
