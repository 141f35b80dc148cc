.subckt replica ibias iref chop strobe swing_cmp vdd vss
Xcompare ref drain chop strobe swing_cmp vdd vss swing_comparator
Xshadow ref drain chop strobe shadow vdd vss swing_comparator
.ends replica
