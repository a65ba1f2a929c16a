* mixer switches and their wire on every output
.subckt mixer_load gate
xm1 0 gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
xm2 0 gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=14u pd=14u
cwire gate 0 10f
.ends
xli_p i_p mixer_load
xli_n i_n mixer_load
xlq_p q_p mixer_load
xlq_n q_n mixer_load
