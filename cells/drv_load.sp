.subckt drv_load out_p out_n pad_p pad_n vdd vss

* terminations
Rterm_p vdd out_p {50*res_scale}
Rterm_n vdd out_n {50*res_scale}

* short top-metal run from the driver drains to the pad
Rwire_p out_p pad_p {0.5*res_scale}
Rwire_n out_n pad_n {0.5*res_scale}

* pad and esd
* ASAP7 has no diode model, so a capacitor stands for pad plus ESD.
Cpad_p pad_p vss {150f*cap_scale}
Cpad_n pad_n vss {150f*cap_scale}

* wire loads
Cw_out_p out_p vss {0.15f*cap_scale*wire_scale}
Cw_out_n out_n vss {0.15f*cap_scale*wire_scale}
Cw_pad_p pad_p vss {0.15f*cap_scale*wire_scale}
Cw_pad_n pad_n vss {0.15f*cap_scale*wire_scale}
.ends
