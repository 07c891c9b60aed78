* ==============================================================================
* logic.spice  cosimulated phase sequencer and its output drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The 128 kHz clock stays in the digital domain, so its edges never cut the
* analog time step. rst_ctl and en_ctl are analog controls, high above 0.6 V.
.subckt gf_logic vddd vss rst_ctl en_ctl ph_p ph_n dum rest dem blk
Aclock   vss clock gf_clock128
Areset   [rst_ctl en_ctl] [rst_n en] gf_to_logic
Aseq     [clock rst_n en] [d_ph_p d_ph_n q_dum q_rest d_dem q_blk] gf_seq_model

* d_cosim starts every output at 0 and passes the reset to the sequencer only
* at its first clock edge, so the phases that are high in reset are forced
* high here while rst_n is low. The operating point then sees the idle state.
Areset_n rst_n reset gf_inverter
Aidle1   [q_dum reset]  d_dum  gf_or
Aidle2   [q_rest reset] d_rest gf_or
Aidle3   [q_blk reset]  d_blk  gf_or
Abridge  [d_ph_p d_ph_n d_dum d_rest d_dem d_blk] [a_ph_p a_ph_n a_dum a_rest a_dem a_blk] gf_bridge

* output drivers on the core supply
Xbuf_ph_p  o_ph_p a_ph_p vddd vss sg13g2_buf_1
Xbuf_ph_n  o_ph_n a_ph_n vddd vss sg13g2_buf_1
Xbuf_dum   o_dum  a_dum  vddd vss sg13g2_buf_1
Xbuf_rest  o_rest a_rest vddd vss sg13g2_buf_1
Xbuf_dem   o_dem  a_dem  vddd vss sg13g2_buf_1
Xbuf_blk   o_blk  a_blk  vddd vss sg13g2_buf_1

* routing to the analog blocks
Rph_p    o_ph_p ph_p 2k
Rph_n    o_ph_n ph_n 2k
Rdum     o_dum  dum  2k
Rrest    o_rest rest 2k
Rdem     o_dem  dem  2k
Rblk     o_blk  blk  2k

.model gf_clock128    d_osc cntl_array=[-1 1] freq_array=[128k 128k]
.model gf_to_logic    adc_bridge in_low=0.5 in_high=0.7
.model gf_seq_model   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gf_seq.vvp"]
.model gf_inverter    d_inverter
.model gf_or          d_or
.model gf_bridge      dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n
.ends gf_logic
