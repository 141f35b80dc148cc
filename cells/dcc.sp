.subckt dcc ck_in c0 c1 c2 c3 c4 c5 c6 ck_out vdd vss

* code buffers
* a load is switched off by taking its channel side to vdd. a series switch to vss
* would conduct backwards when the line falls and leave the load half on.
Ncode0p ncode0 c0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode0n ncode0 c0 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink0p shrink0 ncode0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ one fin a fin of load on its channel
Nshrink0n shrink0 ncode0 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ one fin a fin of load on its channel
Nstretch0p stretch0 shrink0 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ one fin a fin of load on its channel
Nstretch0n stretch0 shrink0 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ one fin a fin of load on its channel
Ncode1p ncode1 c1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode1n ncode1 c1 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink1p shrink1 ncode1 vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ one fin a fin of load on its channel
Nshrink1n shrink1 ncode1 vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ one fin a fin of load on its channel
Nstretch1p stretch1 shrink1 vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ one fin a fin of load on its channel
Nstretch1n stretch1 shrink1 vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ one fin a fin of load on its channel
Ncode2p ncode2 c2 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode2n ncode2 c2 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink2p shrink2 ncode2 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ one fin a fin of load on its channel
Nshrink2n shrink2 ncode2 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ one fin a fin of load on its channel
Nstretch2p stretch2 shrink2 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ one fin a fin of load on its channel
Nstretch2n stretch2 shrink2 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ one fin a fin of load on its channel
Ncode3p ncode3 c3 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode3n ncode3 c3 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink3p shrink3 ncode3 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ one fin a fin of load on its channel
Nshrink3n shrink3 ncode3 vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ one fin a fin of load on its channel
Nstretch3p stretch3 shrink3 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ one fin a fin of load on its channel
Nstretch3n stretch3 shrink3 vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ one fin a fin of load on its channel
Ncode4p ncode4 c4 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode4n ncode4 c4 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink4p shrink4 ncode4 vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Nshrink4n shrink4 ncode4 vss vss nmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Nstretch4p stretch4 shrink4 vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Nstretch4n stretch4 shrink4 vss vss nmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Ncode5p ncode5 c5 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode5n ncode5 c5 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink5p shrink5 ncode5 vdd vdd pmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Nshrink5n shrink5 ncode5 vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Nstretch5p stretch5 shrink5 vdd vdd pmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Nstretch5n stretch5 shrink5 vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Ncode6p ncode6 c6 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Ncode6n ncode6 c6 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ static, light load on the logic
Nshrink6p shrink6 ncode6 vdd vdd pmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel
Nshrink6n shrink6 ncode6 vss vss nmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel
Nstretch6p stretch6 shrink6 vdd vdd pmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel
Nstretch6n stretch6 shrink6 vss vss nmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel

* input buffer
Ninputap inputb ck_in vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ light load on the receiver
Ninputan inputb ck_in vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ light load on the receiver
Ninputbp drive inputb vdd vdd pmos_lvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ drives the first line and reference
Ninputbn drive inputb vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ drives the first line and reference

* stage 1 reference, slow to rise and fast to fall
Nref1ap refa1 drive vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ strong pull-up speeds the fall
Nref1an refa1 drive vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ weak pull-down delays the rise
Nref1bp refb1 refa1 vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ weak pull-up delays the rise
Nref1bn refb1 refa1 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ strong pull-down speeds the fall
Nref1cp refc1 refb1 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ same as the line's sharpening pair
Nref1cn refc1 refb1 vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ same as the line's sharpening pair
Nref1dp ref1 refc1 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ same as the line's sharpening pair
Nref1dn ref1 refc1 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ same as the line's sharpening pair

* stage 1 line
Nline1p line1 drive vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ resets the loaded line within the short phase
Nline1n line1 drive vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ sets about 0.13 ps a fin of load
Nload1_0 shrink0 line1 shrink0 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ weight 1, on while its channel side is low
Nload1_1 shrink1 line1 shrink1 vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ weight 2, on while its channel side is low
Nload1_2 shrink2 line1 shrink2 vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ weight 4, on while its channel side is low
Nload1_3 shrink3 line1 shrink3 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ weight 8, on while its channel side is low
Nload1_4 shrink4 line1 shrink4 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ weight 16, on while its channel side is low
Nload1_5 shrink5 line1 shrink5 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ weight 32, on while its channel side is low
Nload1_6 shrink6 line1 shrink6 vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ weight 64, on while its channel side is low
Nrestore1p restore1 line1 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ trip point just above vdd/2
Nrestore1n restore1 line1 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ trip point just above vdd/2
Nsharp1ap sharpb1 restore1 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ squares the slow edge
Nsharp1an sharpb1 restore1 vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ squares the slow edge
Nsharp1bp sharp1 sharpb1 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ drives the top of the stack
Nsharp1bn sharp1 sharpb1 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ drives the top of the stack

* stage 1 nand, line on top
Nnand1pa shrunk ref1 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ the reference's early fall ends the pulse
Nnand1pb shrunk sharp1 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ matches the other pull-up
Nnand1na shrunk sharp1 stack1 vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ the line's late rise starts the pulse
Nnand1nb stack1 ref1 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ on before the line arrives

* second stage driven like the first
Nmidap midb shrunk vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ same as the input buffer
Nmidan midb shrunk vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ same as the input buffer
Nmidbp middrive midb vdd vdd pmos_lvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ same as the input buffer
Nmidbn middrive midb vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ same as the input buffer

* stage 2 reference, slow to rise and fast to fall
Nref2ap refa2 middrive vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ strong pull-up speeds the fall
Nref2an refa2 middrive vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ weak pull-down delays the rise
Nref2bp refb2 refa2 vdd vdd pmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ weak pull-up delays the rise
Nref2bn refb2 refa2 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ strong pull-down speeds the fall
Nref2cp refc2 refb2 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ same as the line's sharpening pair
Nref2cn refc2 refb2 vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ same as the line's sharpening pair
Nref2dp ref2 refc2 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ same as the line's sharpening pair
Nref2dn ref2 refc2 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ same as the line's sharpening pair

* stage 2 line
Nline2p line2 middrive vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ resets the loaded line within the short phase
Nline2n line2 middrive vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ sets about 0.13 ps a fin of load
Nload2_0 stretch0 line2 stretch0 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ weight 1, on while its channel side is low
Nload2_1 stretch1 line2 stretch1 vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ weight 2, on while its channel side is low
Nload2_2 stretch2 line2 stretch2 vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ weight 4, on while its channel side is low
Nload2_3 stretch3 line2 stretch3 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ weight 8, on while its channel side is low
Nload2_4 stretch4 line2 stretch4 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ weight 16, on while its channel side is low
Nload2_5 stretch5 line2 stretch5 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ weight 32, on while its channel side is low
Nload2_6 stretch6 line2 stretch6 vss nmos_slvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ weight 64, on while its channel side is low
Nrestore2p restore2 line2 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ trip point just above vdd/2
Nrestore2n restore2 line2 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ trip point just above vdd/2
Nsharp2ap sharpb2 restore2 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ squares the slow edge
Nsharp2an sharpb2 restore2 vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ squares the slow edge
Nsharp2bp sharp2 sharpb2 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ drives the top of the stack
Nsharp2bn sharp2 sharpb2 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ drives the top of the stack

* stage 2 nand, line on top
Nnand2pa stretched ref2 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ the reference's early fall ends the pulse
Nnand2pb stretched sharp2 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ matches the other pull-up
Nnand2na stretched sharp2 stack2 vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ the line's late rise starts the pulse
Nnand2nb stack2 ref2 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ on before the line arrives

* output driver
Noutputap outb stretched vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ fanout of about three
Noutputan outb stretched vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ fanout of about three
Noutputbp ck_out outb vdd vdd pmos_lvt nfin=14 l=20n asej=1.96e-14 adej=1.96e-14 psej=1.456e-06 pdej=1.456e-06 $ drives the clock buffer input
Noutputbn ck_out outb vss vss nmos_lvt nfin=10 l=20n asej=1.4e-14 adej=1.4e-14 psej=1.04e-06 pdej=1.04e-06 $ drives the clock buffer input

* wire loads
Cw_ncode0 ncode0 vss {0.15f*cap_scale}
Cw_shrink0 shrink0 vss {0.15f*cap_scale}
Cw_stretch0 stretch0 vss {0.15f*cap_scale}
Cw_ncode1 ncode1 vss {0.15f*cap_scale}
Cw_shrink1 shrink1 vss {0.15f*cap_scale}
Cw_stretch1 stretch1 vss {0.15f*cap_scale}
Cw_ncode2 ncode2 vss {0.15f*cap_scale}
Cw_shrink2 shrink2 vss {0.15f*cap_scale}
Cw_stretch2 stretch2 vss {0.15f*cap_scale}
Cw_ncode3 ncode3 vss {0.15f*cap_scale}
Cw_shrink3 shrink3 vss {0.15f*cap_scale}
Cw_stretch3 stretch3 vss {0.15f*cap_scale}
Cw_ncode4 ncode4 vss {0.15f*cap_scale}
Cw_shrink4 shrink4 vss {0.15f*cap_scale}
Cw_stretch4 stretch4 vss {0.15f*cap_scale}
Cw_ncode5 ncode5 vss {0.15f*cap_scale}
Cw_shrink5 shrink5 vss {0.15f*cap_scale}
Cw_stretch5 stretch5 vss {0.15f*cap_scale}
Cw_ncode6 ncode6 vss {0.15f*cap_scale}
Cw_shrink6 shrink6 vss {0.15f*cap_scale}
Cw_stretch6 stretch6 vss {0.15f*cap_scale}
Cw_inputb inputb vss {0.15f*cap_scale}
Cw_drive drive vss {0.15f*cap_scale}
Cw_refa1 refa1 vss {0.15f*cap_scale}
Cw_refb1 refb1 vss {0.15f*cap_scale}
Cw_refc1 refc1 vss {0.15f*cap_scale}
Cw_ref1 ref1 vss {0.15f*cap_scale}
Cw_line1 line1 vss {0.15f*cap_scale}
Cw_restore1 restore1 vss {0.15f*cap_scale}
Cw_sharpb1 sharpb1 vss {0.15f*cap_scale}
Cw_sharp1 sharp1 vss {0.15f*cap_scale}
Cw_stack1 stack1 vss {0.15f*cap_scale}
Cw_shrunk shrunk vss {0.15f*cap_scale}
Cw_midb midb vss {0.15f*cap_scale}
Cw_middrive middrive vss {0.15f*cap_scale}
Cw_refa2 refa2 vss {0.15f*cap_scale}
Cw_refb2 refb2 vss {0.15f*cap_scale}
Cw_refc2 refc2 vss {0.15f*cap_scale}
Cw_ref2 ref2 vss {0.15f*cap_scale}
Cw_line2 line2 vss {0.15f*cap_scale}
Cw_restore2 restore2 vss {0.15f*cap_scale}
Cw_sharpb2 sharpb2 vss {0.15f*cap_scale}
Cw_sharp2 sharp2 vss {0.15f*cap_scale}
Cw_stack2 stack2 vss {0.15f*cap_scale}
Cw_stretched stretched vss {0.15f*cap_scale}
Cw_outb outb vss {0.15f*cap_scale}
Cw_ck_out ck_out vss {0.15f*cap_scale}
.ends dcc
