* soa case: a leaf instance with one node short
.subckt leaf a b gate bulk
xm1 a gate b bulk sg13_lv_nmos w=1u l=0.13u
.ends leaf

.subckt pair d g s b
xleft d s g leaf
.ends pair
