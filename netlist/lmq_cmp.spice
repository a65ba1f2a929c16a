* double-tail latch (schinkel et al., isscc 2007) with a pmos input stage, because the first
* cut's strongarm stack did not regenerate within 5 ns at 1.08 v and -40 c
* az resets the far side of the coupling capacitors to vbias, so the ota's output level does not
* set the pair's common mode
.subckt lmq_cmp inp inn clk az nbias outp outn vdd vss

* clocks, clkb low while evaluating
xclkb clkb clk vdd vss sg13g2_inv_2
xclkt clkt clkb vdd vss sg13g2_inv_2

* input bias, one pmos vsg below vdd
xbiasn vbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ one bias unit, 5 ua
xbiasp vbias vbias vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ same l as the pair, at twice its current density
xbiasc vbias vss cap_cmim w=10u l=10u                                                                    $ holds vbias against the reset switches' charge

* coupling and reset
xcoupp inp gatep cap_cmim w=7u l=7u                                                                       $ about 75 ff, four times the pair's gate
xcoupn inn gaten cap_cmim w=7u l=7u
* transmission gates, because at ss_cold a lone nmos at vbias is near threshold and a step of
* the ota's output (park, unpark) must clear within one half cycle
xazb azb az vdd vss sg13g2_inv_1
xresetp gatep az vbias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ four times the first cut's, for an az half of 4.5 ns
xresetn gaten az vbias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xresetpp gatep azb vbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xresetpn gaten azb vbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input stage
* The tail stays on while the reset devices hold dip and din low, so the pair's channel charge
* does not change at the clock edge (about 20 ua on average). The grounded-gate cascodes hold
* the pair's drains still while dip and din swing, so the gates are not kicked during the decision.
xtail tail vbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u             $ about 40 ua
xinp drainp gatep tail vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u          $ offset sigma set here, twice the minimum area
xinn drainn gaten tail vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xcasp dip vss drainp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u            $ holds drainp near one vsg above vss
xcasn din vss drainn vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xclrp dip clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ holds dip near 10 mv against the 20 ua branch current at tt
xclrn din clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch, precharged through pmos gated by the input stage
* The higher input starves its own branch, so din rises first and latn falls. The pull-ups
* outweigh the latch, so it waits until dip and din near vdd - vtp and their difference has grown.
xprep latp dip vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u           $ four times the latch nmos
xpren latn din vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xlatnp latp latn ltail vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ its vt mismatch reaches the pair at a fifth, so 0.5 um2
xlatnn latn latp ltail vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatpp latp latn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatpn latn latp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xltail ltail clkt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set-reset latch behind inverters, which load both latch nodes alike whatever the last decision
xsetp setp latp vdd vss sg13g2_inv_1
xsetn setn latn vdd vss sg13g2_inv_1
xnorp outp setp outn vdd vss sg13g2_nor2_1
xnorn outn setn outp vdd vss sg13g2_nor2_1

.ends
