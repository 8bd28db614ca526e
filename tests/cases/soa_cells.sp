* soa case: a switch two subcircuit levels down, with a passive beside it
.subckt leaf a b gate bulk
xm1 a gate b bulk sg13_lv_nmos w=1u l=0.13u ng=1 ; inner switch
xc1 a b cap_cmim w=5u l=5u
.ends leaf

.subckt pair d g s b
xleft d s g b leaf
xp1 d g s b sg13_lv_pmos w=2u
+ l=0.13u ng=1
xw1 d 0 cparasitic c=5f
.ends pair
