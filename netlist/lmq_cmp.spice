* pmos input, because both inputs sit one pmos vsg below vdd (0.4 to 0.75 V) and an nmos pair
* would be near cut-off at ss_cold
.subckt lmq_cmp inp inn clk outp outn vdd vss

* clock complement, low while evaluating
xclkb clkb clk vdd vss sg13g2_inv_2

* tail and input pair
xtail tail clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ small, the tail swing is what kicks the inputs
xinp midp inp tail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ small for kickback, mismatch is divided by the ota integration gain
xinn midn inn tail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kickback dummies, S/D on clkb, which falls as the tail rises
* their gate charge cancels most of the input pair's kick onto a high-impedance inp
xkickp clkb inp clkb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkickn clkb inn clkb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled pair
xlatp latp latn midp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatn latn latp midn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xregp latp latn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xregn latn latp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to vss while clk is low
xrstp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstn latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstmp midp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrstmn midn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set-reset latch, latn rises when inp is the higher input
xnorp outp latp outn vdd vss sg13g2_nor2_1
xnorn outn latn outp vdd vss sg13g2_nor2_1

.ends
