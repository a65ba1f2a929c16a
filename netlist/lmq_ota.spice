.subckt lmq_ota inp inn out mirror vtune rst park az nbias vdd vss

* tail, 10 ua
xtail tail nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u              $ two bias units

* input pair
xinp dp inp tail vss sg13_lv_nmos w=10u l=0.26u ng=2 as=1.70p ad=1.70p ps=10.7u pd=10.7u        $ weak inversion for gm, short so its gate barely loads the detector
xinn dn inn tail vss sg13_lv_nmos w=10u l=0.26u ng=2 as=1.70p ad=1.70p ps=10.7u pd=10.7u

* nmos cascodes
xcasp mirror ncas dp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=1.70p ad=1.70p ps=13.4u pd=13.4u
xcasn out ncas dn vss sg13_lv_nmos w=20u l=0.5u ng=4 as=1.70p ad=1.70p ps=13.4u pd=13.4u

* mirror
xldp mirror mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u      $ small, so the mirror pole stays near 60 mhz at ss_cold
xldn out mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u

* upward slew boost
* a replica pair's inp side, copied onto a 3 ua sink, exceeds it only once inp leads by about
* 30 mv; the excess lands in the sense diode and the boost device adds 40 times it to the tail
xrtail rtail nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 5 ua
xrinp rpd inp rtail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ strong inversion for a threshold near 30 mv, 1 um2 so its offset stays near 5 mv
xrinn vdd inn rtail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrpd rpd rpd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpc sense rpd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsink sense nbias vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u      $ 3 ua, holds sense near vss at balance
xsense sense sense vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost tail sense vss vss sg13_lv_nmos w=40u l=1u ng=8 as=6.8p ad=6.8p ps=48u pd=48u

* cascode bias
xbiasp pcas nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 5 ua
xpcasd pcas pcas vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpcopy ncas pcas vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xncasd ncas ncas nsrc vss sg13_lv_nmos w=0.3u l=2.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u     $ strong inversion
xrncas nsrc vss vss rppd w=0.5u l=31u                                                            $ 16k, lifts ncas to about 0.83 v so the pair keeps its vds at ff_cold

* calibration level
* A tuning-device replica with its source lifted like the filter's, so az holds out near the
* middle of the lock range at every corner and the trim absorbs most of the finite-gain error.
* Its drain current is regulated onto 5 ua through a follower that takes the parked ota's
* current, because the diode-connected replica moved by 0.2 v under that current in the search.
xpref hold pcas vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnref hold cref rsrc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrref rsrc vss vss rppd w=0.5u l=131u                                                            $ 66k, about 0.34 v
xshift vdd hold gate vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ one vgs down, so the replica keeps about its own vgs as vds
xshsink gate nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 5 ua
xfollow vss gate cref cref sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=27u pd=27u         $ low impedance at once, the loop trims it within the az half
xlift cref pcas vdd vdd sg13_lv_pmos w=15u l=2u ng=6 as=2.55p ad=2.55p ps=20.0u pd=20.0u          $ 30 ua, twice what the ota can sink
xcref cref vss cap_cmim w=20u l=20u

* integrating capacitor
xcint vtune vss cap_cmim w=36.5u l=36.5u                                                        $ 2 pf, loop crossover 16 to 32 mhz at 30 mv/db

* complements
xparkb parkb park vdd vss sg13g2_inv_1
xazb azb az vdd vss sg13g2_inv_1

* park gate, open while park is high
xparkn out parkb vtune vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xparkp out park vtune vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* auto-zero, out to the calibration level
xazn out az cref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xazp out azb cref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vtune reset
xrst vtune rst vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
