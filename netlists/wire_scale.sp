* Wire-load factor of the final muxes and the driver (cml_mux, drv_tap, drv_tap_side, drv_load, the nets
* between them, the final muxes' data and clock inputs and ibias). Every wire load there is
* 0.15 fF * cap_scale * wire_scale. It is 2 in place
* of a layout, since nothing analog is drawn on ASAP7; `make wire-scale` reruns the lane and the dcc
* bench at 1 and 2. signoff/gialt.toml includes this file in every simulation, and it is the one
* place where the factor is set.
.param wire_scale = 2
