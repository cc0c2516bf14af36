* a netlist without caps_vref: the bench must fail and print no figure
.subckt caps_f IN OUT VSS
CF OUT IN 0.17p
.ends caps_f
