.subckt gbx_flop d ck qn vdd vss
Xflop vss vdd ck d qn DFFHQNx1_ASAP7_75t_R

* wire loads
Cw_qn qn vss {0.15f*cap_scale}
.ends
