* avocet LVS fixture 'port_swap', made by make_lvs_fixtures.py
.subckt tiny G D S sub!
M1 D G S sub! sg13_lv_nmos w=1u l=0.13u ng=2 m=1
.ends
