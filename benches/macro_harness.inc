* supply and reference
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* lo behind 50 ohm a side, from the deck's lo_cm and lo_peak
vlop lo_p_src 0 sin({lo_cm} {lo_peak} {fin})
vlon lo_n_src 0 sin({lo_cm} {-lo_peak} {fin})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* clock and enable, 50 ohm, 50 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50
ven en_src 0 pulse(0 {vdd} 12n 50p 50p 1 2)
ren en_src en 50

xdut lo_p lo_n i_p i_n q_p q_n en clk done ibias vdd 0 lmq_top

.include $ROOT/benches/mixer_load.inc

* the sar's logic, built by make sar
.model lmq_sar_logic d_cosim simulation="$ROOT/build/lmq_sar_cosim.so" delay=10p
