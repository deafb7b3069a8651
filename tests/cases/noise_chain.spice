* three-stage test chain for the edge tracing
.subckt inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv

.subckt nand y a b vdd vss
xn1 y a mid vss sg13_lv_nmos w=2u l=0.13u
xn2 mid b vss vss sg13_lv_nmos w=2u l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends nand

.subckt coupled out in vdd vss r=10k
xc in gate cap_cmim w=5u l=5u
rbias gate vss {r/2}
xi out gate vdd vss inv
.ends coupled

.subckt chain out in enable vdd vss
xfirst one in vdd vss inv
xgate two one enable vdd vss nand
xlast out two vdd vss inv
xside side in vdd vss coupled r=20k
.ends chain
