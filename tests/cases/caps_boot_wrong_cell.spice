* a netlist without caps_boot: the bench must fail and print no figure
.subckt caps_vref VREF VSS
CV VREF VSS 20p
.ends caps_vref
