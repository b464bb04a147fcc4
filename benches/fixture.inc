* converter fixture, included by the whole-converter benches

* supplies, the encoder's inputs on their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* chip reference and bias
vrefp refp_src 0 0.86
rrefp refp_src vrefp_in 50
vrefn refn_src 0 0.54
rrefn refn_src vrefn_in 50
ibias 0 ibias 20u
rbias ibias 0 1meg

* clock, 50 ohm and 30 ps edges
vclk clk_src 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rclk clk_src clk 50

* input, 50 ohm a side and 100 fF of wire
rinp inp_src vinp 50
xwinp vinp 0 cparasitic C=100f
rinn inn_src vinn 50
xwinn vinn 0 cparasitic C=100f

xdut vdd 0 ibias vrefp_in vrefn_in vinp vinn clk clkd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 quantizer

* encoder register inputs
* A therm pin of the routed encoder takes 4.7 to 6.1 fF with its input buffer and wire; the
* inverter gives 2.9 fF of it, and the largest pin's remainder is added as wire.
xload1 qb1 q1 vddl 0 sg13g2_inv_1
xload2 qb2 q2 vddl 0 sg13g2_inv_1
xload3 qb3 q3 vddl 0 sg13g2_inv_1
xload4 qb4 q4 vddl 0 sg13g2_inv_1
xload5 qb5 q5 vddl 0 sg13g2_inv_1
xload6 qb6 q6 vddl 0 sg13g2_inv_1
xload7 qb7 q7 vddl 0 sg13g2_inv_1
xload8 qb8 q8 vddl 0 sg13g2_inv_1
xload9 qb9 q9 vddl 0 sg13g2_inv_1
xload10 qb10 q10 vddl 0 sg13g2_inv_1
xload11 qb11 q11 vddl 0 sg13g2_inv_1
xload12 qb12 q12 vddl 0 sg13g2_inv_1
xload13 qb13 q13 vddl 0 sg13g2_inv_1
xload14 qb14 q14 vddl 0 sg13g2_inv_1
xload15 qb15 q15 vddl 0 sg13g2_inv_1
xwq1 q1 0 cparasitic C=3.2f
xwq2 q2 0 cparasitic C=3.2f
xwq3 q3 0 cparasitic C=3.2f
xwq4 q4 0 cparasitic C=3.2f
xwq5 q5 0 cparasitic C=3.2f
xwq6 q6 0 cparasitic C=3.2f
xwq7 q7 0 cparasitic C=3.2f
xwq8 q8 0 cparasitic C=3.2f
xwq9 q9 0 cparasitic C=3.2f
xwq10 q10 0 cparasitic C=3.2f
xwq11 q11 0 cparasitic C=3.2f
xwq12 q12 0 cparasitic C=3.2f
xwq13 q13 0 cparasitic C=3.2f
xwq14 q14 0 cparasitic C=3.2f
xwq15 q15 0 cparasitic C=3.2f
