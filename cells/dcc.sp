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
Ncode4p ncode4 c4 vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ light load on the logic, settles a code in a period
Ncode4n ncode4 c4 vss vss nmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ light load on the logic, settles a code in a period
Nshrink4p shrink4 ncode4 vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Nshrink4n shrink4 ncode4 vss vss nmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Nstretch4p stretch4 shrink4 vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Nstretch4n stretch4 shrink4 vss vss nmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ one fin a fin of load on its channel
Ncode5p ncode5 c5 vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ light load on the logic, settles a code in a period
Ncode5n ncode5 c5 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ light load on the logic, settles a code in a period
Nshrink5p shrink5 ncode5 vdd vdd pmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Nshrink5n shrink5 ncode5 vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Nstretch5p stretch5 shrink5 vdd vdd pmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Nstretch5n stretch5 shrink5 vss vss nmos_lvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ one fin a fin of load on its channel
Ncode6p ncode6 c6 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ light load on the logic, settles a code in a period
Ncode6n ncode6 c6 vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ light load on the logic, settles a code in a period
Nshrink6p shrink6 ncode6 vdd vdd pmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel
Nshrink6n shrink6 ncode6 vss vss nmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel
Nstretch6p stretch6 shrink6 vdd vdd pmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel
Nstretch6n stretch6 shrink6 vss vss nmos_lvt nfin=64 l=20n asej=8.96e-14 adej=8.96e-14 psej=6.656e-06 pdej=6.656e-06 $ one fin a fin of load on its channel

* input buffer
Ninputap inputb ck_in vdd vdd pmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ light load on the receiver
Ninputan inputb ck_in vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ light load on the receiver
Ninputbp drive inputb vdd vdd pmos_lvt nfin=12 l=20n asej=1.68e-14 adej=1.68e-14 psej=1.248e-06 pdej=1.248e-06 $ drives the first line
Ninputbn drive inputb vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ drives the first line

* four loaded lines in turn, each delaying one edge of the clock. the rise lines carry the
* loads of the zero bits and the fall lines those of the one bits. every weight above bit 0
* is split evenly between the two lines of its kind, so a carry adds no step of its own,
* and a phase is never shortened by more than one line before the next line restores it.

* rise 0 line
Nrise0p riseline0 drive vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ resets the loaded line early in the next phase
Nrise0n riseline0 drive vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ weak, sets the delay of a fin of load
Nrise0load0 shrink0 riseline0 shrink0 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ weight 1, on while its channel side is low
Nrise0load1 shrink1 riseline0 shrink1 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ half of weight 2, on while its channel side is low
Nrise0load2 shrink2 riseline0 shrink2 vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ half of weight 4, on while its channel side is low
Nrise0load3 shrink3 riseline0 shrink3 vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ half of weight 8, on while its channel side is low
Nrise0load4 shrink4 riseline0 shrink4 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ half of weight 16, on while its channel side is low
Nrise0load5 shrink5 riseline0 shrink5 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ half of weight 32, on while its channel side is low
Nrise0load6 shrink6 riseline0 shrink6 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ half of weight 64, on while its channel side is low
Nriseout0p riseout0 riseline0 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ trip point just above vdd/2
Nriseout0n riseout0 riseline0 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ trip point just above vdd/2
Nriseinv0p riseinv0 riseout0 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ squares the restored edge and inverts it for the next line
Nriseinv0n riseinv0 riseout0 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ squares the restored edge and inverts it for the next line

* fall 0 line
Nfall0p fallline0 riseinv0 vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ resets the loaded line early in the next phase
Nfall0n fallline0 riseinv0 vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ weak, sets the delay of a fin of load
Nfall0load0 stretch0 fallline0 stretch0 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ weight 1, on while its channel side is low
Nfall0load1 stretch1 fallline0 stretch1 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ half of weight 2, on while its channel side is low
Nfall0load2 stretch2 fallline0 stretch2 vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ half of weight 4, on while its channel side is low
Nfall0load3 stretch3 fallline0 stretch3 vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ half of weight 8, on while its channel side is low
Nfall0load4 stretch4 fallline0 stretch4 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ half of weight 16, on while its channel side is low
Nfall0load5 stretch5 fallline0 stretch5 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ half of weight 32, on while its channel side is low
Nfall0load6 stretch6 fallline0 stretch6 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ half of weight 64, on while its channel side is low
Nfallout0p fallout0 fallline0 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ trip point just above vdd/2
Nfallout0n fallout0 fallline0 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ trip point just above vdd/2

* minimum phase stage
* a c-element in place of the inverter ahead of the second rise line. it follows the clock only
* after its output has held for the loop through the delay chain (about 45 ps at ss, 34 ps at
* tt), so a narrower phase leaves at the loop width and the second rise line no longer loses it.
Nheldpa heldp hold vdd vdd pmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ series pair, with the pull-down it keeps the duty at code 64
Nheldpb held fallout0 heldp vdd pmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ series pair, with the pull-down it keeps the duty at code 64
Nheldnb held fallout0 heldn vss nmos_lvt nfin=18 l=20n asej=2.52e-14 adej=2.52e-14 psej=1.872e-06 pdej=1.872e-06 $ series pair, with the pull-up it keeps the duty at code 64
Nheldna heldn hold vss vss nmos_lvt nfin=18 l=20n asej=2.52e-14 adej=2.52e-14 psej=1.872e-06 pdej=1.872e-06 $ series pair, with the pull-up it keeps the duty at code 64
Nkeepp held delay1 vdd vdd pmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ weak keeper while the clock and the loop disagree
Nkeepn held delay1 vss vss nmos_lvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ weak keeper while the clock and the loop disagree
Ndelay1p delay1 held vdd vdd pmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ light load on held
Ndelay1n delay1 held vss vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ light load on held
Ndelay2p delay2 delay1 vdd vdd pmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the loop width with the hold driver
Ndelay2n delay2 delay1 vss vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the loop width with the hold driver
Ndelay3p delay3 delay2 vdd vdd pmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the loop width with the hold driver
Ndelay3n delay3 delay2 vss vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ sets the loop width with the hold driver
Nholdp hold delay3 vdd vdd pmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ slow into the 42-fin pair, most of the loop delay; 1 fin moved the width by 9 ps at ss
Nholdn hold delay3 vss vss nmos_slvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ a shorter low-phase loop, so the 55% curve keeps its range above code 64

* rise 1 line
Nrise1p riseline1 held vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ resets the loaded line early in the next phase
Nrise1n riseline1 held vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ weak, sets the delay of a fin of load
Nrise1load1 shrink1 riseline1 shrink1 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ half of weight 2, on while its channel side is low
Nrise1load2 shrink2 riseline1 shrink2 vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ half of weight 4, on while its channel side is low
Nrise1load3 shrink3 riseline1 shrink3 vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ half of weight 8, on while its channel side is low
Nrise1load4 shrink4 riseline1 shrink4 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ half of weight 16, on while its channel side is low
Nrise1load5 shrink5 riseline1 shrink5 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ half of weight 32, on while its channel side is low
Nrise1load6 shrink6 riseline1 shrink6 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ half of weight 64, on while its channel side is low
Nriseout1p riseout1 riseline1 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ trip point just above vdd/2
Nriseout1n riseout1 riseline1 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ trip point just above vdd/2
Nriseinv1p riseinv1 riseout1 vdd vdd pmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ squares the restored edge and inverts it for the next line
Nriseinv1n riseinv1 riseout1 vss vss nmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ squares the restored edge and inverts it for the next line

* fall 1 line
Nfall1p fallline1 riseinv1 vdd vdd pmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ resets the loaded line early in the next phase
Nfall1n fallline1 riseinv1 vss vss nmos_lvt nfin=3 l=20n asej=4.2e-15 adej=4.2e-15 psej=3.12e-07 pdej=3.12e-07 $ weak, sets the delay of a fin of load
Nfall1load1 stretch1 fallline1 stretch1 vss nmos_slvt nfin=1 l=20n asej=1.4e-15 adej=1.4e-15 psej=1.04e-07 pdej=1.04e-07 $ half of weight 2, on while its channel side is low
Nfall1load2 stretch2 fallline1 stretch2 vss nmos_slvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ half of weight 4, on while its channel side is low
Nfall1load3 stretch3 fallline1 stretch3 vss nmos_slvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ half of weight 8, on while its channel side is low
Nfall1load4 stretch4 fallline1 stretch4 vss nmos_slvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ half of weight 16, on while its channel side is low
Nfall1load5 stretch5 fallline1 stretch5 vss nmos_slvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ half of weight 32, on while its channel side is low
Nfall1load6 stretch6 fallline1 stretch6 vss nmos_slvt nfin=32 l=20n asej=4.48e-14 adej=4.48e-14 psej=3.328e-06 pdej=3.328e-06 $ half of weight 64, on while its channel side is low
Nfallout1p fallout1 fallline1 vdd vdd pmos_lvt nfin=6 l=20n asej=8.4e-15 adej=8.4e-15 psej=6.24e-07 pdej=6.24e-07 $ trip point just above vdd/2
Nfallout1n fallout1 fallline1 vss vss nmos_lvt nfin=4 l=20n asej=5.6e-15 adej=5.6e-15 psej=4.16e-07 pdej=4.16e-07 $ trip point just above vdd/2

* output driver
Noutputp ck_out fallout1 vdd vdd pmos_lvt nfin=14 l=20n asej=1.96e-14 adej=1.96e-14 psej=1.456e-06 pdej=1.456e-06 $ drives the clock buffer input
Noutputn ck_out fallout1 vss vss nmos_lvt nfin=10 l=20n asej=1.4e-14 adej=1.4e-14 psej=1.04e-06 pdej=1.04e-06 $ drives the clock buffer input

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
Cw_ck_out ck_out vss {0.15f*cap_scale}
Cw_riseline0 riseline0 vss {0.15f*cap_scale}
Cw_riseout0 riseout0 vss {0.15f*cap_scale}
Cw_riseinv0 riseinv0 vss {0.15f*cap_scale}
Cw_fallline0 fallline0 vss {0.15f*cap_scale}
Cw_fallout0 fallout0 vss {0.15f*cap_scale}
Cw_held held vss {0.15f*cap_scale}
Cw_heldp heldp vss {0.15f*cap_scale}
Cw_heldn heldn vss {0.15f*cap_scale}
Cw_delay1 delay1 vss {0.15f*cap_scale}
Cw_delay2 delay2 vss {0.15f*cap_scale}
Cw_delay3 delay3 vss {0.15f*cap_scale}
Cw_hold hold vss {0.15f*cap_scale}
Cw_riseline1 riseline1 vss {0.15f*cap_scale}
Cw_riseout1 riseout1 vss {0.15f*cap_scale}
Cw_riseinv1 riseinv1 vss {0.15f*cap_scale}
Cw_fallline1 fallline1 vss {0.15f*cap_scale}
Cw_fallout1 fallout1 vss {0.15f*cap_scale}
.ends dcc
