* ==============================================================================
* logic.spice  cosimulated phase sequencer and its output drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The 128 kHz clock stays in the digital domain, so its edges never cut the
* analog time step. rst_ctl and en_ctl are analog controls, high above 0.6 V.
* One sequencer drives every channel of a bench, because Icarus runs only
* once in an ngspice process.
.subckt gf_sequencer rst_ctl en_ctl d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk
Aclock   0 clock gf_clock128
Areset   [rst_ctl en_ctl] [rst_n en] gf_to_logic
Aseq     [clock rst_n en] [q_ph_p q_ph_n q_dum q_pol q_rest q_dem q_blk] gf_seq_model

* d_cosim starts every output at 0 and passes the reset to the sequencer only
* at its first clock edge, so the phases that are high in reset are forced
* high here while rst_n is low. The operating point then sees the idle state.
* The other four pass one gate too, so all seven leave with the same delay,
* and pol reads low in reset.
Areset_n rst_n reset gf_inverter
Aidle1   [q_dum reset]   d_dum   gf_or
Aidle2   [q_rest reset]  d_rest  gf_or
Aidle3   [q_blk reset]   d_blk   gf_or
Arun1    [q_ph_p rst_n]  d_ph_p  gf_and
Arun2    [q_ph_n rst_n]  d_ph_n  gf_and
Arun3    [q_pol rst_n]   d_pol   gf_and
Arun4    [q_dem rst_n]   d_dem   gf_and
.ends gf_sequencer

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
.subckt gf_drivers vddd vss d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk
+ ph_p ph_n dum pol rest dem blk
Abridge  [d_ph_p d_ph_n d_dum d_pol d_rest d_dem d_blk] [a_ph_p a_ph_n a_dum a_pol a_rest a_dem a_blk] gf_bridge

* The bridge swings to the corner's vddd. The drivers scale it by the core
* supply that is present, so logic levels fall with vddd as they would from
* core-supply cells.
Bph_p    o_ph_p 0 v = v(a_ph_p) * v(vddd) / {vddd}
Bph_n    o_ph_n 0 v = v(a_ph_n) * v(vddd) / {vddd}
Bdum     o_dum  0 v = v(a_dum)  * v(vddd) / {vddd}
Bpol     o_pol  0 v = v(a_pol)  * v(vddd) / {vddd}
Brest    o_rest 0 v = v(a_rest) * v(vddd) / {vddd}
Bdem     o_dem  0 v = v(a_dem)  * v(vddd) / {vddd}
Bblk     o_blk  0 v = v(a_blk)  * v(vddd) / {vddd}

* routing to the analog blocks
Rph_p    o_ph_p ph_p 2k
Rph_n    o_ph_n ph_n 2k
Rdum     o_dum  dum  2k
Rpol     o_pol  pol  2k
Rrest    o_rest rest 2k
Rdem     o_dem  dem  2k
Rblk     o_blk  blk  2k
.ends gf_drivers

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* The bridges give 100 ns edges. With 10 ns or 30 ns edges every channel
* deck that holds the demodulator or the buffer stops with a time step too
* small at the start of some bridge edge, at delta = delmin, even with every
* exc edge static. The cause is not isolated yet.
* The sequencer's outputs leave 2 us after each clock edge, which is more
* than the largest analog step. d_cosim then never has to cut back a step that it has
* already run Icarus through, which Icarus can't undo.
.model gf_clock128    d_osc cntl_array=[-1 1] freq_array=[128k 128k]
.model gf_to_logic    adc_bridge in_low=0.5 in_high=0.7
.model gf_seq_model   d_cosim delay=2u simulation="ivlng" sim_args=["$ROOT/build/rtl/gf_seq.vvp"]
.model gf_inverter    d_inverter
.model gf_or          d_or
.model gf_and         d_and
.model gf_bridge      dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100n t_fall=100n
