* ==============================================================================
* gleanfront.spice  conductivity channel top level
* ==============================================================================
* amp is included here and not listed as a cell, so that signoff can put the
* extracted amp_core under it. The other blocks are supplied as cells.
.include amp.spice

.subckt gleanfront vdd vss vddd vref ph_p ph_n dum pol rest dem blk
+ ea_p ea_n es_p es_n out_p out_n

* ------------------------------------------------------------------------------
* Bias and excitation
* ------------------------------------------------------------------------------
Xbias   vdd vss vref ib_exc ib_amp ib_buf                   bias
Xexc    vdd vss vddd vref ib_exc ph_p ph_n dum pol rest es_p es_n ea_p ea_n rst_amp exc

* ------------------------------------------------------------------------------
* Sense path
* ------------------------------------------------------------------------------
Xamp    vdd vss ib_amp rst_amp es_p es_n outp outn          amp
Xdemod  vdd vss vddd outp outn dem blk dmp dmn              demod
Xbuf    vdd vss ib_buf dmp dmn out_p out_n                  buf

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Bias lines run across the whole channel.
Cw_ib_exc ib_exc vss 50f
Cw_ib_amp ib_amp vss 50f
Cw_ib_buf ib_buf vss 50f
Cw_outp   outp   vss 30f
Cw_outn   outn   vss 30f
.ends gleanfront
