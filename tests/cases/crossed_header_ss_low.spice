* ss cap_scale=0.9 res_scale=0.85
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 rshunt=1e10
.temp 85
.param vdd=0.665
.param res_scale=0.85
.param cap_scale=0.9
.include "/work/wt/crossed/netlists/wire_scale.sp"
