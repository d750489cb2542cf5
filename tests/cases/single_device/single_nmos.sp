* One kit NMOS for the aging sign test, W=1u L=0.13u
.subckt single_nmos D G S B
XN1 D G S B sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends
