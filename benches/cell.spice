* ==============================================================================
* cell.spice  four-electrode bench cell with double layers
* ==============================================================================

* ------------------------------------------------------------------------------
* Conductivity cell
* ------------------------------------------------------------------------------
* Segment resistors are noiseless because the amplifier noise is specified
* without the cell's own thermal noise. Each electrode's DC source is in series
* with its double layer, so its current is the electrode current.
.subckt gf_cell ea_p ea_n es_p es_n vss
+ rseg=417 rin=417 dc_ea_p=0 dc_ea_n=0 dc_es_p=0 dc_es_n=0
Rout_p    sol_a   sol_p   {rseg}   noisy=0
Rin       sol_p   sol_n   {rin}    noisy=0
Rout_n    sol_n   sol_b   {rseg}   noisy=0

* outer electrodes
Cdl_ea_p  ea_p    dl_ea_p 100n
Rct_ea_p  ea_p    dl_ea_p 1Meg     noisy=0
Vdc_ea_p  dl_ea_p sol_a   {dc_ea_p}
Cdl_ea_n  ea_n    dl_ea_n 100n
Rct_ea_n  ea_n    dl_ea_n 1Meg     noisy=0
Vdc_ea_n  dl_ea_n sol_b   {dc_ea_n}

* inner electrodes
Cdl_es_p  es_p    dl_es_p 20n
Rct_es_p  es_p    dl_es_p 5Meg     noisy=0
Vdc_es_p  dl_es_p sol_p   {dc_es_p}
Cdl_es_n  es_n    dl_es_n 20n
Rct_es_n  es_n    dl_es_n 5Meg     noisy=0
Vdc_es_n  dl_es_n sol_n   {dc_es_n}

* electrode pads
Cpad_ea_p ea_p    vss     5p
Cpad_ea_n ea_n    vss     5p
Cpad_es_p es_p    vss     5p
Cpad_es_n es_n    vss     5p
.ends gf_cell
