* MN1:MN2 1:6 under a linear threshold gradient, centroid and side-by-side placements
* Each unit's gate gets gradient * x, with x its centre in um; 43 uA in MN1, D2 0.215 V above D1.

.param gradient=0.1m
.param pitch=2.58
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option temp=27

.subckt unit d g s x=0
vshift g gi {gradient*x}
xm d gi s s sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends

* centroid: B B B A B B B
va a 0 0.6
i1 vdd1 c1 43u
vdd1 vdd1 0 3
ed2c d2c 0 c1 0 1
vofs1 d2c_off d2c 0.215
xa1 c1 c1 a unit x={0*pitch}
xb1 d2c_off c1 a unit x={-3*pitch}
xb2 d2c_off c1 a unit x={-2*pitch}
xb3 d2c_off c1 a unit x={-1*pitch}
xb4 d2c_off c1 a unit x={1*pitch}
xb5 d2c_off c1 a unit x={2*pitch}
xb6 d2c_off c1 a unit x={3*pitch}

* side by side: A B B B B B B
i2 vdd1 c2 43u
ed2s d2s 0 c2 0 1
vofs2 d2s_off d2s 0.215
xa2 c2 c2 a unit x={-3*pitch}
xc1 d2s_off c2 a unit x={-2*pitch}
xc2 d2s_off c2 a unit x={-1*pitch}
xc3 d2s_off c2 a unit x={0*pitch}
xc4 d2s_off c2 a unit x={1*pitch}
xc5 d2s_off c2 a unit x={2*pitch}
xc6 d2s_off c2 a unit x={3*pitch}

.control
set num_threads=1
foreach g 0 0.1m 0.5m
  alterparam gradient=$g
  reset
  op
  let centroid = -i(vofs1)/43u
  let sidebyside = -i(vofs2)/43u
  echo "gradient_mv_per_um = $g"
  print centroid sidebyside
end
.endc
.end
