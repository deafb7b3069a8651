.subckt div2 vdd vss ck q qb

* tspc flip-flop, d fed from its own inverting output
xp1 a1 x vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xp2 a ck a1 vdd sg13_lv_pmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xn1 a x vss vss sg13_lv_nmos w=0.5u l=0.13u ; input stage, weak pull-down is enough
xp3 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xn2 b a b1 vss sg13_lv_nmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xn3 b1 ck vss vss sg13_lv_nmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xp4 x b vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xn4 x ck x1 vss sg13_lv_nmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xn5 x1 b vss vss sg13_lv_nmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow

* static outputs
xn6 q x vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xp6 q x vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xn7 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum-width multiple, twice the speed needed at slow
xp7 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum-width multiple, twice the speed needed at slow

.ends div2
