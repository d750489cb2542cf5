* One kit PMOS for the aging sign test, W=1u L=0.13u
.subckt single_pmos D G S B
XP1 D G S B sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
