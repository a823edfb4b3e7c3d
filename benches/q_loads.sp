* output loads: 20 fF of wire and one sg13g2_inv_1 on each Q
XCQ0 q0 0 cparasitic C=20f
XCQ1 q1 0 cparasitic C=20f
XCQ2 q2 0 cparasitic C=20f
XCQ3 q3 0 cparasitic C=20f
XCQ4 q4 0 cparasitic C=20f
XCQ5 q5 0 cparasitic C=20f
XCQ6 q6 0 cparasitic C=20f
XCQ7 q7 0 cparasitic C=20f
XCQ8 q8 0 cparasitic C=20f
XCQ9 q9 0 cparasitic C=20f
XCQ10 q10 0 cparasitic C=20f
XCQ11 q11 0 cparasitic C=20f
XCQ12 q12 0 cparasitic C=20f
XCQ13 q13 0 cparasitic C=20f
XCQ14 q14 0 cparasitic C=20f
XCQ15 q15 0 cparasitic C=20f
XIQ0 qn0 q0 vdd 0 sg13g2_inv_1
XIQ1 qn1 q1 vdd 0 sg13g2_inv_1
XIQ2 qn2 q2 vdd 0 sg13g2_inv_1
XIQ3 qn3 q3 vdd 0 sg13g2_inv_1
XIQ4 qn4 q4 vdd 0 sg13g2_inv_1
XIQ5 qn5 q5 vdd 0 sg13g2_inv_1
XIQ6 qn6 q6 vdd 0 sg13g2_inv_1
XIQ7 qn7 q7 vdd 0 sg13g2_inv_1
XIQ8 qn8 q8 vdd 0 sg13g2_inv_1
XIQ9 qn9 q9 vdd 0 sg13g2_inv_1
XIQ10 qn10 q10 vdd 0 sg13g2_inv_1
XIQ11 qn11 q11 vdd 0 sg13g2_inv_1
XIQ12 qn12 q12 vdd 0 sg13g2_inv_1
XIQ13 qn13 q13 vdd 0 sg13g2_inv_1
XIQ14 qn14 q14 vdd 0 sg13g2_inv_1
XIQ15 qn15 q15 vdd 0 sg13g2_inv_1
