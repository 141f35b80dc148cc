* tt
.temp 25
.param res_scale=1.0
