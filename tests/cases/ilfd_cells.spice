* c2c
.subckt c2c vdd vss inp inn out outb en
xcp inp gp cap_cmim w=6u l=6u
xcn inn gn cap_cmim w=6u l=6u
xn1p xp gp vss vss sg13_lv_nmos w=1.5u l=0.13u
xn1n xn gn vss vss sg13_lv_nmos w=1.5u l=0.13u
xp1p xp gp vdd vdd sg13_lv_pmos w=3u l=0.13u
xf1p f1p en vss vss sg13_lv_nmos w=6u l=0.13u
xn2p yp xp vss vss sg13_lv_nmos w=1.5u l=0.13u
xn2n yn xn vss vss sg13_lv_nmos w=1.5u l=0.13u
xnlp yp yn vss vss sg13_lv_nmos w=0.3u l=0.13u
xnln yn yp vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3n out yn vss vss sg13_lv_nmos w=3u l=0.13u
xn3p outb yp vss vss sg13_lv_nmos w=3u l=0.13u
.ends c2c

* div2
.subckt div2 vdd vss ck q qb
xn1 q ck vss vss sg13_lv_nmos w=1u l=0.13u
.ends div2
