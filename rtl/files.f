presets_pkg.sv
reset_sync.sv
regs.sv
seq.sv
chop_search.sv
dcc_cal.sv
swing_cal.sv
prbs.sv
gearbox.sv
gialt_logic.sv
