* two fingers of one device, the second turned round, and two other devices
.subckt pair a b g c vdd
X0 a g b vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X1 b g a vdd sg13_hv_pmos ad=5p pd=6u as=11p ps=9u w=10u l=1u
X2 a c b vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X3 a b cap_cmim l=10u w=10u
C7 b a 2f
C3 a g 1f
.ends
