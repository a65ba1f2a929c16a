.subckt lmq_ota inp inn out mirror vtune rst park az nbias vdd vss

* split tail, 25 uA a side
xtailp sp nbias vss vss sg13_lv_nmos w=10u l=1u ng=5 as=1.70p ad=1.70p ps=13.4u pd=13.4u        $ five unit fingers, slew needs 50 uA in all
xtailn sn nbias vss vss sg13_lv_nmos w=10u l=1u ng=5 as=1.70p ad=1.70p ps=13.4u pd=13.4u

* input pair with degeneration between the sources
* gm is set here: gm ~ 1/(r/2 + 1/gm_input), 135 uS at tt
* the resistor carries no bias current, so it costs no headroom
xinp dp inp sp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=1.70p ad=1.70p ps=13.4u pd=13.4u         $ weak inversion, low vgs keeps the tail saturated at 0.55 V common mode
xinn dn inn sn vss sg13_lv_nmos w=20u l=0.5u ng=4 as=1.70p ad=1.70p ps=13.4u pd=13.4u
xdeg sp sn vss rppd w=0.5u l=18u                                                                 $ about 9.5 kohm

* nmos cascodes
xcasp mirror ncas dp vss sg13_lv_nmos w=20u l=0.5u ng=4 as=1.70p ad=1.70p ps=13.4u pd=13.4u   $ the lv input alone has an intrinsic gain of only 15 to 25
xcasn out ncas dn vss sg13_lv_nmos w=20u l=0.5u ng=4 as=1.70p ad=1.70p ps=13.4u pd=13.4u

* simple mirror: one vsd of headroom keeps vtune's range near vdd
xldp mirror mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u
xldn out mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u

* nmos cascode bias
xbiasp pcas nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 5 uA
xpcasd pcas pcas vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u       $ small w/l, leaves about 0.15 V across the mirror pair
xpcopy ncas pcas vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xncasd ncas ncas vss vss sg13_lv_nmos w=0.3u l=2.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u     $ strong inversion, puts ncas near 0.8 V

* integrating capacitor
xcint vtune vss cap_cmim w=36.5u l=36.5u                                                        $ 2 pf, loop crossover near 15 mhz at 4 ghz

* complements
xparkb parkb park vdd vss sg13g2_inv_1
xazb azb az vdd vss sg13g2_inv_1

* park gate, open while park is high
xparkn out parkb vtune vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xparkp out park vtune vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* auto-zero, out to mirror
* resizing either device moves the calibration residue, and at ss_cold a 0.8u pmos already flips a decision
xazn out az mirror vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ settles out to mirror within one cycle at ss_cold
xazp out azb mirror vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ equal width, its charge cancels the nmos charge on out

* vtune reset
xrst vtune rst vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
