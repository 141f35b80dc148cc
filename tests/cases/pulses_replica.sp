.subckt swing_comparator inp inn chop strobe out vdd vss
Rin inp inn 1k
.ends swing_comparator
.subckt replica ibias iref chop strobe swing_cmp vdd vss
Nunit_0 tail ibias vss vss nmos_lvt nfin=6 l=20n
Rload vdd drain 150
Xcompare ref drain chop strobe
+ swing_cmp vdd vss swing_comparator
.ends replica
.subckt detector inp inn chop strobe out vdd vss
Xcompare inp inn chop strobe out vdd vss swing_comparator params: offset=0
.ends detector
