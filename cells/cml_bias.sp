.subckt cml_bias iref bias low vdd vss

* swing target
Rtop vdd target {60k*res_scale} $ with Rbottom, 0.6 of vdd below vdd, which keeps the driver's off side under 2% at ss with low passives
Rbottom target vss {40k*res_scale} $ 7 uA at 0.7 V

* replica of half a mux slice
Rreplica vdd low {2.2k*res_scale} $ twice the 1100 ohm of a slice
Nclock low vdd data_drain vss nmos_slvt nfin=15 l=20n asej=2.1e-14 adej=2.1e-14 psej=1.56e-06 pdej=1.56e-06 $ half a slice's 30, held on
Ndata data_drain vdd common vss nmos_slvt nfin=14 l=20n asej=1.96e-14 adej=1.96e-14 psej=1.456e-06 pdej=1.456e-06 $ half a slice's 28, gate held on as the tap latch drives it
Nsource common bias vss vss nmos_slvt nfin=80 l=20n asej=1.12e-13 adej=1.12e-13 psej=8.32e-06 pdej=8.32e-06 $ half a slice's 160

* amplifier current from the tail_dac reference
Nmirror ota_gate iref vss vss nmos_lvt nfin=8 l=20n asej=1.12e-14 adej=1.12e-14 psej=8.32e-07 pdej=8.32e-07 $ 10 uA
Nota_diode ota_gate ota_gate vdd vdd pmos_lvt nfin=2 l=20n asej=2.8e-15 adej=2.8e-15 psej=2.08e-07 pdej=2.08e-07 $ 5 uA a fin, as the tail
Nota_tail source ota_gate vdd vdd pmos_lvt nfin=80 l=20n asej=1.12e-13 adej=1.12e-13 psej=8.32e-06 pdej=8.32e-06 $ about 220 uA at ss, with only about 0.1 V across it

* amplifier, low on the diode side so that bias rises with low
Nin_low mirror low source vdd pmos_slvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ slvt, the inputs sit near 0.27 V
Nin_target bias target source vdd pmos_slvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ matches its partner
Nload_diode mirror mirror vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ its drain sits near bias, so both sides see about the same drain voltage
Nload bias mirror vss vss nmos_lvt nfin=24 l=20n asej=3.36e-14 adej=3.36e-14 psej=2.496e-06 pdej=2.496e-06 $ matches its partner

* start-up
* From power-up low follows vdd while bias is still low, and this follower charges bias to about a
* threshold under low. Once the replica carries current, low is at most a few tens of mV above bias and
* the follower is off.
Nstart vdd low bias vss nmos_lvt nfin=16 l=20n asej=2.24e-14 adej=2.24e-14 psej=1.664e-06 pdej=1.664e-06 $ shortens the first 0.3 ns of the start

* decoupling
Cbias bias vss {50f*cap_scale} $ with the mux tail gates, holds bias against the kicks of their tail nodes

* wire loads
Cw_target target vss {0.15f*cap_scale}
Cw_data_drain data_drain vss {0.15f*cap_scale}
Cw_common common vss {0.15f*cap_scale}
Cw_ota_gate ota_gate vss {0.15f*cap_scale}
Cw_source source vss {0.15f*cap_scale}
Cw_mirror mirror vss {0.15f*cap_scale}
.ends
