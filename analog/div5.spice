.subckt div5 vdd vss ck q

* three tspc flip-flops as a shift register, a takes nor(b, c)
* every state outside the five-state ring falls into it within two clocks

* stage a, nor of b and c at its input
xpa1 aa1 b vdd vdd sg13_lv_pmos w=2u l=0.13u ; three in series, widened to match one 1u device
xpa2 aa2 c aa1 vdd sg13_lv_pmos w=2u l=0.13u ; three in series, widened to match one 1u device
xpa3 aa ck aa2 vdd sg13_lv_pmos w=2u l=0.13u ; three in series, widened to match one 1u device
xna1 aa b vss vss sg13_lv_nmos w=0.5u l=0.13u ; input stage, weak pull-down is enough
xna2 aa c vss vss sg13_lv_nmos w=0.5u l=0.13u ; input stage, weak pull-down is enough
xpa4 ab ck vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xna3 ab aa ab1 vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xna4 ab1 ck vss vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xpa5 a ab vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xna5 a ck a1 vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xna6 a1 ab vss vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz

* q is the static inverse of a, high for three clocks of five
xnq q a vss vss sg13_lv_nmos w=1u l=0.13u ; drives pfd and the logic clock divider
xpq q a vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives pfd and the logic clock divider

* stage b, inverting, fed from q
xpb1 ba1 q vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xpb2 ba ck ba1 vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnb1 ba q vss vss sg13_lv_nmos w=0.5u l=0.13u ; input stage, weak pull-down is enough
xpb3 bb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnb2 bb ba bb1 vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnb3 bb1 ck vss vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xpb4 b bb vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnb4 b ck b1 vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnb5 b1 bb vss vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnbi bn b vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives one input stage
xpbi bn b vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives one input stage

* stage c, inverting, fed from bn
xpc1 ca1 bn vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xpc2 ca ck ca1 vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnc1 ca bn vss vss sg13_lv_nmos w=0.5u l=0.13u ; input stage, weak pull-down is enough
xpc3 cb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnc2 cb ca cb1 vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnc3 cb1 ck vss vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xpc4 c cb vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnc4 c ck c1 vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz
xnc5 c1 cb vss vss sg13_lv_nmos w=1u l=0.13u ; same as div2, margin of two at 1.03 ghz

.ends div5
