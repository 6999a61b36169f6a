* -----------------------------------------------------------------------------
* columns.spice : eight readout columns with their writers and readers
* -----------------------------------------------------------------------------
* Kit tri-state buffers write, kit inverters read (q is the inverted bit),
* and each column carries 150 fF. Every deck drives the columns from t = 0,
* because a floating column leaves the operating point without a solution.
xwd0  bit0 d0_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd1  bit1 d1_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd2  bit2 d2_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd3  bit3 d3_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd4  bit4 d4_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd5  bit5 d5_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd6  bit6 d6_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xwd7  bit7 d7_in te_b_in vdd_bench 0  sg13g2_ebufn_2
xcb0  bit0 0  cap_cmim w=9.95u l=9.95u
xcb1  bit1 0  cap_cmim w=9.95u l=9.95u
xcb2  bit2 0  cap_cmim w=9.95u l=9.95u
xcb3  bit3 0  cap_cmim w=9.95u l=9.95u
xcb4  bit4 0  cap_cmim w=9.95u l=9.95u
xcb5  bit5 0  cap_cmim w=9.95u l=9.95u
xcb6  bit6 0  cap_cmim w=9.95u l=9.95u
xcb7  bit7 0  cap_cmim w=9.95u l=9.95u
xrd0  q0 bit0 vdd_bench 0  sg13g2_inv_1
xrd1  q1 bit1 vdd_bench 0  sg13g2_inv_1
xrd2  q2 bit2 vdd_bench 0  sg13g2_inv_1
xrd3  q3 bit3 vdd_bench 0  sg13g2_inv_1
xrd4  q4 bit4 vdd_bench 0  sg13g2_inv_1
xrd5  q5 bit5 vdd_bench 0  sg13g2_inv_1
xrd6  q6 bit6 vdd_bench 0  sg13g2_inv_1
xrd7  q7 bit7 vdd_bench 0  sg13g2_inv_1
