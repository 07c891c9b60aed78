.model seq d_cosim sim_args=["$ROOT/build/rtl/gf_seq.vvp"]
