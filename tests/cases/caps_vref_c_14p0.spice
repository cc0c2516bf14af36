* caps_vref stand-in: 14.0 pF from VREF to VSS
.subckt caps_vref VREF VSS
CV VREF VSS 14.0p
.ends caps_vref
