* a parameter without its equals sign
X0 a g b vdd sg13_hv_pmos ad1p pd=2u as=3p ps=4u w=10u l=1u
