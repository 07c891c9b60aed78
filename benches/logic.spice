* ==============================================================================
* logic.spice  cosimulated phase sequencer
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
* Models
* ------------------------------------------------------------------------------
* The sequencer's outputs leave 2 us after each clock edge, which is more
* than the largest analog step. d_cosim then never has to cut back a step that it has
* already run Icarus through, which Icarus can't undo.
.model gf_clock128    d_osc cntl_array=[-1 1] freq_array=[128k 128k]
.model gf_to_logic    adc_bridge in_low=0.5 in_high=0.7
.model gf_seq_model   d_cosim delay=2u simulation="ivlng" sim_args=["$ROOT/build/rtl/gf_seq.vvp"]
.model gf_inverter    d_inverter
.model gf_or          d_or
.model gf_and         d_and
