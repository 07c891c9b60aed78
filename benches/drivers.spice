* ==============================================================================
* drivers.spice  phase drivers from the cosimulated sequencer
* ==============================================================================
* Every channel bench drives its phases from the sequencer through these
* bridges. benches/phases.spice holds the same table as analog sources with
* the bench cell's 10 ns edges, for the runs of doc/runs/edges.txt.

.subckt gf_drivers vddd vss d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk
+ ph_p ph_n dum pol rest dem blk
Abridge  [d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk] [a_ph_p a_ph_n a_dum a_pol a_rest a_dem a_blk] gf_bridge

Xout     vddd a_ph_p a_ph_n a_dum a_pol a_rest a_dem a_blk ph_p ph_n dum pol rest dem blk gf_phase_out
.ends gf_drivers

* The bridges give 100 ns edges, not the 10 ns of the bench cell. With 10 ns
* the solution turns to NaN at the first analog step of some bridge edge and
* ngspice stops with a time step too small. The cause lies in the bridge
* path: it stays with a 1 ns RC between the bridges and the channel and with
* real_to_v in place of dac_bridge, while the same channel driven by analog
* sources with 10 ns edges (phases.spice) runs at every corner.
.model gf_bridge      dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100n t_fall=100n
