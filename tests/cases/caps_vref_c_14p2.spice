* caps_vref stand-in: 14.2 pF from VREF to VSS
.subckt caps_vref VREF VSS
CV VREF VSS 14.2p
.ends caps_vref
