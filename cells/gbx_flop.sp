.subckt gbx_flop d ck qn vdd vss
Xflop vss vdd ck d qn DFFHQNx1_ASAP7_75t_R
.ends
