* a device that is already merged
X0 a g b vdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u m=2
