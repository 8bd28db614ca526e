* soa case: an instance of a subcircuit that the netlist does not hold
.subckt pair d g s b
xm1 d g s b sg13_lv_nmos w=1u l=0.13u
xq1 d s mystery_switch
.ends pair
