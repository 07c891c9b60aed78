* a finger without its drain area
X0 a g b vdd sg13_hv_pmos pd=2u as=3p ps=4u w=10u l=1u
