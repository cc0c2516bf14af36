* res_tc_units stand-in: plain resistors 0.52% below the card at tt, 85 C (17240.29 and 12776.51 Ohm)
.subckt res_tc_units NARROW WIDE VSS
Rnarrow NARROW VSS 17150.6
Rwide WIDE VSS 12710.1
.ends res_tc_units
