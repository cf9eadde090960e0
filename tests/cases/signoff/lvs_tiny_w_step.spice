* avocet LVS fixture 'w_step', made by make_lvs_fixtures.py
.subckt tiny D G S D2 sub!
M1 D G S sub! sg13_lv_nmos w=1.005u l=0.13u ng=2 m=1
M2 D2 G S sub! sg13_lv_nmos w=1u l=0.13u ng=2 m=1
.ends
