* avocet LVS fixture 'missing_device', made by make_lvs_fixtures.py
.subckt tiny D G S sub!
M1 D G S sub! sg13_lv_nmos w=1u l=0.13u ng=2 m=1
M2 G G S sub! sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
