* a device parameter without its value
.subckt pair d g s vss
X1 d g s vss sg13_lv_nmos ad=1p pd w=4u l=0.2u
.ends pair
