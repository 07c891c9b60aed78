* the fingers of fingers_known in the other order
.subckt pair a b g c vdd
X1 b g a vdd sg13_hv_pmos ad=5p pd=6u as=11p ps=9u w=10u l=1u
X0 a g b vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X2 a c b vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X3 a b cap_cmim l=10u w=10u
C0 g a 1f
C1 a b 2f
.ends
