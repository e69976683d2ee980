* retention_leakage: latch states held for a DC analysis (written by make_stimulus.py)

bhold_0_0_q xarr.xcol0.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell0_q)
bhold_0_0_qb xarr.xcol0.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell0_qb)
bhold_1_0_q xarr.xcol1.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell0_q)
bhold_1_0_qb xarr.xcol1.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell0_qb)
bhold_2_0_q xarr.xcol2.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell0_q)
bhold_2_0_qb xarr.xcol2.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell0_qb)
bhold_3_0_q xarr.xcol3.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell0_q)
bhold_3_0_qb xarr.xcol3.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell0_qb)
bhold_4_0_q xarr.xcol4.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell0_q)
bhold_4_0_qb xarr.xcol4.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell0_qb)
bhold_5_0_q xarr.xcol5.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell0_q)
bhold_5_0_qb xarr.xcol5.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell0_qb)
bhold_6_0_q xarr.xcol6.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell0_q)
bhold_6_0_qb xarr.xcol6.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell0_qb)
bhold_7_0_q xarr.xcol7.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell0_q)
bhold_7_0_qb xarr.xcol7.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell0_qb)
bhold_8_0_q xarr.xcol8.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell0_q)
bhold_8_0_qb xarr.xcol8.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell0_qb)
bhold_9_0_q xarr.xcol9.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell0_q)
bhold_9_0_qb xarr.xcol9.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell0_qb)
bhold_10_0_q xarr.xcol10.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell0_q)
bhold_10_0_qb xarr.xcol10.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell0_qb)
bhold_11_0_q xarr.xcol11.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell0_q)
bhold_11_0_qb xarr.xcol11.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell0_qb)
bhold_12_0_q xarr.xcol12.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell0_q)
bhold_12_0_qb xarr.xcol12.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell0_qb)
bhold_13_0_q xarr.xcol13.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell0_q)
bhold_13_0_qb xarr.xcol13.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell0_qb)
bhold_14_0_q xarr.xcol14.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell0_q)
bhold_14_0_qb xarr.xcol14.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell0_qb)
bhold_15_0_q xarr.xcol15.xcell0_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell0_q)
bhold_15_0_qb xarr.xcol15.xcell0_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell0_qb)
bhold_0_1_q xarr.xcol0.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell1_q)
bhold_0_1_qb xarr.xcol0.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell1_qb)
bhold_1_1_q xarr.xcol1.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell1_q)
bhold_1_1_qb xarr.xcol1.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell1_qb)
bhold_2_1_q xarr.xcol2.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell1_q)
bhold_2_1_qb xarr.xcol2.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell1_qb)
bhold_3_1_q xarr.xcol3.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell1_q)
bhold_3_1_qb xarr.xcol3.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell1_qb)
bhold_4_1_q xarr.xcol4.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell1_q)
bhold_4_1_qb xarr.xcol4.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell1_qb)
bhold_5_1_q xarr.xcol5.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell1_q)
bhold_5_1_qb xarr.xcol5.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell1_qb)
bhold_6_1_q xarr.xcol6.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell1_q)
bhold_6_1_qb xarr.xcol6.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell1_qb)
bhold_7_1_q xarr.xcol7.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell1_q)
bhold_7_1_qb xarr.xcol7.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell1_qb)
bhold_8_1_q xarr.xcol8.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell1_q)
bhold_8_1_qb xarr.xcol8.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell1_qb)
bhold_9_1_q xarr.xcol9.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell1_q)
bhold_9_1_qb xarr.xcol9.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell1_qb)
bhold_10_1_q xarr.xcol10.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell1_q)
bhold_10_1_qb xarr.xcol10.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell1_qb)
bhold_11_1_q xarr.xcol11.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell1_q)
bhold_11_1_qb xarr.xcol11.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell1_qb)
bhold_12_1_q xarr.xcol12.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell1_q)
bhold_12_1_qb xarr.xcol12.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell1_qb)
bhold_13_1_q xarr.xcol13.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell1_q)
bhold_13_1_qb xarr.xcol13.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell1_qb)
bhold_14_1_q xarr.xcol14.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell1_q)
bhold_14_1_qb xarr.xcol14.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell1_qb)
bhold_15_1_q xarr.xcol15.xcell1_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell1_q)
bhold_15_1_qb xarr.xcol15.xcell1_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell1_qb)
bhold_0_2_q xarr.xcol0.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell2_q)
bhold_0_2_qb xarr.xcol0.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell2_qb)
bhold_1_2_q xarr.xcol1.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell2_q)
bhold_1_2_qb xarr.xcol1.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell2_qb)
bhold_2_2_q xarr.xcol2.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell2_q)
bhold_2_2_qb xarr.xcol2.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell2_qb)
bhold_3_2_q xarr.xcol3.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell2_q)
bhold_3_2_qb xarr.xcol3.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell2_qb)
bhold_4_2_q xarr.xcol4.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell2_q)
bhold_4_2_qb xarr.xcol4.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell2_qb)
bhold_5_2_q xarr.xcol5.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell2_q)
bhold_5_2_qb xarr.xcol5.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell2_qb)
bhold_6_2_q xarr.xcol6.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell2_q)
bhold_6_2_qb xarr.xcol6.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell2_qb)
bhold_7_2_q xarr.xcol7.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell2_q)
bhold_7_2_qb xarr.xcol7.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell2_qb)
bhold_8_2_q xarr.xcol8.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell2_q)
bhold_8_2_qb xarr.xcol8.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell2_qb)
bhold_9_2_q xarr.xcol9.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell2_q)
bhold_9_2_qb xarr.xcol9.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell2_qb)
bhold_10_2_q xarr.xcol10.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell2_q)
bhold_10_2_qb xarr.xcol10.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell2_qb)
bhold_11_2_q xarr.xcol11.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell2_q)
bhold_11_2_qb xarr.xcol11.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell2_qb)
bhold_12_2_q xarr.xcol12.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell2_q)
bhold_12_2_qb xarr.xcol12.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell2_qb)
bhold_13_2_q xarr.xcol13.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell2_q)
bhold_13_2_qb xarr.xcol13.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell2_qb)
bhold_14_2_q xarr.xcol14.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell2_q)
bhold_14_2_qb xarr.xcol14.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell2_qb)
bhold_15_2_q xarr.xcol15.xcell2_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell2_q)
bhold_15_2_qb xarr.xcol15.xcell2_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell2_qb)
bhold_0_3_q xarr.xcol0.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell3_q)
bhold_0_3_qb xarr.xcol0.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell3_qb)
bhold_1_3_q xarr.xcol1.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell3_q)
bhold_1_3_qb xarr.xcol1.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell3_qb)
bhold_2_3_q xarr.xcol2.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell3_q)
bhold_2_3_qb xarr.xcol2.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell3_qb)
bhold_3_3_q xarr.xcol3.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell3_q)
bhold_3_3_qb xarr.xcol3.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell3_qb)
bhold_4_3_q xarr.xcol4.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell3_q)
bhold_4_3_qb xarr.xcol4.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell3_qb)
bhold_5_3_q xarr.xcol5.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell3_q)
bhold_5_3_qb xarr.xcol5.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell3_qb)
bhold_6_3_q xarr.xcol6.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell3_q)
bhold_6_3_qb xarr.xcol6.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell3_qb)
bhold_7_3_q xarr.xcol7.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell3_q)
bhold_7_3_qb xarr.xcol7.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell3_qb)
bhold_8_3_q xarr.xcol8.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell3_q)
bhold_8_3_qb xarr.xcol8.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell3_qb)
bhold_9_3_q xarr.xcol9.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell3_q)
bhold_9_3_qb xarr.xcol9.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell3_qb)
bhold_10_3_q xarr.xcol10.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell3_q)
bhold_10_3_qb xarr.xcol10.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell3_qb)
bhold_11_3_q xarr.xcol11.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell3_q)
bhold_11_3_qb xarr.xcol11.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell3_qb)
bhold_12_3_q xarr.xcol12.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell3_q)
bhold_12_3_qb xarr.xcol12.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell3_qb)
bhold_13_3_q xarr.xcol13.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell3_q)
bhold_13_3_qb xarr.xcol13.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell3_qb)
bhold_14_3_q xarr.xcol14.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell3_q)
bhold_14_3_qb xarr.xcol14.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell3_qb)
bhold_15_3_q xarr.xcol15.xcell3_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell3_q)
bhold_15_3_qb xarr.xcol15.xcell3_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell3_qb)
bhold_0_4_q xarr.xcol0.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell4_q)
bhold_0_4_qb xarr.xcol0.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell4_qb)
bhold_1_4_q xarr.xcol1.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell4_q)
bhold_1_4_qb xarr.xcol1.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell4_qb)
bhold_2_4_q xarr.xcol2.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell4_q)
bhold_2_4_qb xarr.xcol2.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell4_qb)
bhold_3_4_q xarr.xcol3.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell4_q)
bhold_3_4_qb xarr.xcol3.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell4_qb)
bhold_4_4_q xarr.xcol4.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell4_q)
bhold_4_4_qb xarr.xcol4.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell4_qb)
bhold_5_4_q xarr.xcol5.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell4_q)
bhold_5_4_qb xarr.xcol5.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell4_qb)
bhold_6_4_q xarr.xcol6.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell4_q)
bhold_6_4_qb xarr.xcol6.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell4_qb)
bhold_7_4_q xarr.xcol7.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell4_q)
bhold_7_4_qb xarr.xcol7.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell4_qb)
bhold_8_4_q xarr.xcol8.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell4_q)
bhold_8_4_qb xarr.xcol8.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell4_qb)
bhold_9_4_q xarr.xcol9.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell4_q)
bhold_9_4_qb xarr.xcol9.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell4_qb)
bhold_10_4_q xarr.xcol10.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell4_q)
bhold_10_4_qb xarr.xcol10.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell4_qb)
bhold_11_4_q xarr.xcol11.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell4_q)
bhold_11_4_qb xarr.xcol11.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell4_qb)
bhold_12_4_q xarr.xcol12.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell4_q)
bhold_12_4_qb xarr.xcol12.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell4_qb)
bhold_13_4_q xarr.xcol13.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell4_q)
bhold_13_4_qb xarr.xcol13.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell4_qb)
bhold_14_4_q xarr.xcol14.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell4_q)
bhold_14_4_qb xarr.xcol14.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell4_qb)
bhold_15_4_q xarr.xcol15.xcell4_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell4_q)
bhold_15_4_qb xarr.xcol15.xcell4_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell4_qb)
bhold_0_5_q xarr.xcol0.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell5_q)
bhold_0_5_qb xarr.xcol0.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell5_qb)
bhold_1_5_q xarr.xcol1.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell5_q)
bhold_1_5_qb xarr.xcol1.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell5_qb)
bhold_2_5_q xarr.xcol2.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell5_q)
bhold_2_5_qb xarr.xcol2.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell5_qb)
bhold_3_5_q xarr.xcol3.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell5_q)
bhold_3_5_qb xarr.xcol3.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell5_qb)
bhold_4_5_q xarr.xcol4.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell5_q)
bhold_4_5_qb xarr.xcol4.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell5_qb)
bhold_5_5_q xarr.xcol5.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell5_q)
bhold_5_5_qb xarr.xcol5.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell5_qb)
bhold_6_5_q xarr.xcol6.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell5_q)
bhold_6_5_qb xarr.xcol6.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell5_qb)
bhold_7_5_q xarr.xcol7.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell5_q)
bhold_7_5_qb xarr.xcol7.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell5_qb)
bhold_8_5_q xarr.xcol8.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell5_q)
bhold_8_5_qb xarr.xcol8.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell5_qb)
bhold_9_5_q xarr.xcol9.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell5_q)
bhold_9_5_qb xarr.xcol9.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell5_qb)
bhold_10_5_q xarr.xcol10.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell5_q)
bhold_10_5_qb xarr.xcol10.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell5_qb)
bhold_11_5_q xarr.xcol11.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell5_q)
bhold_11_5_qb xarr.xcol11.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell5_qb)
bhold_12_5_q xarr.xcol12.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell5_q)
bhold_12_5_qb xarr.xcol12.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell5_qb)
bhold_13_5_q xarr.xcol13.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell5_q)
bhold_13_5_qb xarr.xcol13.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell5_qb)
bhold_14_5_q xarr.xcol14.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell5_q)
bhold_14_5_qb xarr.xcol14.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell5_qb)
bhold_15_5_q xarr.xcol15.xcell5_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell5_q)
bhold_15_5_qb xarr.xcol15.xcell5_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell5_qb)
bhold_0_6_q xarr.xcol0.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell6_q)
bhold_0_6_qb xarr.xcol0.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell6_qb)
bhold_1_6_q xarr.xcol1.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell6_q)
bhold_1_6_qb xarr.xcol1.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell6_qb)
bhold_2_6_q xarr.xcol2.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell6_q)
bhold_2_6_qb xarr.xcol2.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell6_qb)
bhold_3_6_q xarr.xcol3.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell6_q)
bhold_3_6_qb xarr.xcol3.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell6_qb)
bhold_4_6_q xarr.xcol4.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell6_q)
bhold_4_6_qb xarr.xcol4.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell6_qb)
bhold_5_6_q xarr.xcol5.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell6_q)
bhold_5_6_qb xarr.xcol5.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell6_qb)
bhold_6_6_q xarr.xcol6.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell6_q)
bhold_6_6_qb xarr.xcol6.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell6_qb)
bhold_7_6_q xarr.xcol7.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell6_q)
bhold_7_6_qb xarr.xcol7.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell6_qb)
bhold_8_6_q xarr.xcol8.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell6_q)
bhold_8_6_qb xarr.xcol8.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell6_qb)
bhold_9_6_q xarr.xcol9.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell6_q)
bhold_9_6_qb xarr.xcol9.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell6_qb)
bhold_10_6_q xarr.xcol10.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell6_q)
bhold_10_6_qb xarr.xcol10.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell6_qb)
bhold_11_6_q xarr.xcol11.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell6_q)
bhold_11_6_qb xarr.xcol11.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell6_qb)
bhold_12_6_q xarr.xcol12.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell6_q)
bhold_12_6_qb xarr.xcol12.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell6_qb)
bhold_13_6_q xarr.xcol13.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell6_q)
bhold_13_6_qb xarr.xcol13.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell6_qb)
bhold_14_6_q xarr.xcol14.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell6_q)
bhold_14_6_qb xarr.xcol14.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell6_qb)
bhold_15_6_q xarr.xcol15.xcell6_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell6_q)
bhold_15_6_qb xarr.xcol15.xcell6_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell6_qb)
bhold_0_7_q xarr.xcol0.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell7_q)
bhold_0_7_qb xarr.xcol0.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell7_qb)
bhold_1_7_q xarr.xcol1.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell7_q)
bhold_1_7_qb xarr.xcol1.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell7_qb)
bhold_2_7_q xarr.xcol2.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell7_q)
bhold_2_7_qb xarr.xcol2.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell7_qb)
bhold_3_7_q xarr.xcol3.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell7_q)
bhold_3_7_qb xarr.xcol3.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell7_qb)
bhold_4_7_q xarr.xcol4.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell7_q)
bhold_4_7_qb xarr.xcol4.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell7_qb)
bhold_5_7_q xarr.xcol5.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell7_q)
bhold_5_7_qb xarr.xcol5.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell7_qb)
bhold_6_7_q xarr.xcol6.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell7_q)
bhold_6_7_qb xarr.xcol6.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell7_qb)
bhold_7_7_q xarr.xcol7.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell7_q)
bhold_7_7_qb xarr.xcol7.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell7_qb)
bhold_8_7_q xarr.xcol8.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell7_q)
bhold_8_7_qb xarr.xcol8.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell7_qb)
bhold_9_7_q xarr.xcol9.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell7_q)
bhold_9_7_qb xarr.xcol9.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell7_qb)
bhold_10_7_q xarr.xcol10.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell7_q)
bhold_10_7_qb xarr.xcol10.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell7_qb)
bhold_11_7_q xarr.xcol11.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell7_q)
bhold_11_7_qb xarr.xcol11.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell7_qb)
bhold_12_7_q xarr.xcol12.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell7_q)
bhold_12_7_qb xarr.xcol12.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell7_qb)
bhold_13_7_q xarr.xcol13.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell7_q)
bhold_13_7_qb xarr.xcol13.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell7_qb)
bhold_14_7_q xarr.xcol14.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell7_q)
bhold_14_7_qb xarr.xcol14.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell7_qb)
bhold_15_7_q xarr.xcol15.xcell7_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell7_q)
bhold_15_7_qb xarr.xcol15.xcell7_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell7_qb)
bhold_0_8_q xarr.xcol0.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell8_q)
bhold_0_8_qb xarr.xcol0.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell8_qb)
bhold_1_8_q xarr.xcol1.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell8_q)
bhold_1_8_qb xarr.xcol1.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell8_qb)
bhold_2_8_q xarr.xcol2.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell8_q)
bhold_2_8_qb xarr.xcol2.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell8_qb)
bhold_3_8_q xarr.xcol3.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell8_q)
bhold_3_8_qb xarr.xcol3.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell8_qb)
bhold_4_8_q xarr.xcol4.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell8_q)
bhold_4_8_qb xarr.xcol4.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell8_qb)
bhold_5_8_q xarr.xcol5.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell8_q)
bhold_5_8_qb xarr.xcol5.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell8_qb)
bhold_6_8_q xarr.xcol6.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell8_q)
bhold_6_8_qb xarr.xcol6.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell8_qb)
bhold_7_8_q xarr.xcol7.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell8_q)
bhold_7_8_qb xarr.xcol7.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell8_qb)
bhold_8_8_q xarr.xcol8.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell8_q)
bhold_8_8_qb xarr.xcol8.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell8_qb)
bhold_9_8_q xarr.xcol9.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell8_q)
bhold_9_8_qb xarr.xcol9.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell8_qb)
bhold_10_8_q xarr.xcol10.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell8_q)
bhold_10_8_qb xarr.xcol10.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell8_qb)
bhold_11_8_q xarr.xcol11.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell8_q)
bhold_11_8_qb xarr.xcol11.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell8_qb)
bhold_12_8_q xarr.xcol12.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell8_q)
bhold_12_8_qb xarr.xcol12.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell8_qb)
bhold_13_8_q xarr.xcol13.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell8_q)
bhold_13_8_qb xarr.xcol13.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell8_qb)
bhold_14_8_q xarr.xcol14.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell8_q)
bhold_14_8_qb xarr.xcol14.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell8_qb)
bhold_15_8_q xarr.xcol15.xcell8_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell8_q)
bhold_15_8_qb xarr.xcol15.xcell8_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell8_qb)
bhold_0_9_q xarr.xcol0.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell9_q)
bhold_0_9_qb xarr.xcol0.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell9_qb)
bhold_1_9_q xarr.xcol1.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell9_q)
bhold_1_9_qb xarr.xcol1.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell9_qb)
bhold_2_9_q xarr.xcol2.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell9_q)
bhold_2_9_qb xarr.xcol2.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell9_qb)
bhold_3_9_q xarr.xcol3.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell9_q)
bhold_3_9_qb xarr.xcol3.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell9_qb)
bhold_4_9_q xarr.xcol4.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell9_q)
bhold_4_9_qb xarr.xcol4.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell9_qb)
bhold_5_9_q xarr.xcol5.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell9_q)
bhold_5_9_qb xarr.xcol5.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell9_qb)
bhold_6_9_q xarr.xcol6.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell9_q)
bhold_6_9_qb xarr.xcol6.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell9_qb)
bhold_7_9_q xarr.xcol7.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell9_q)
bhold_7_9_qb xarr.xcol7.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell9_qb)
bhold_8_9_q xarr.xcol8.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell9_q)
bhold_8_9_qb xarr.xcol8.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell9_qb)
bhold_9_9_q xarr.xcol9.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell9_q)
bhold_9_9_qb xarr.xcol9.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell9_qb)
bhold_10_9_q xarr.xcol10.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell9_q)
bhold_10_9_qb xarr.xcol10.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell9_qb)
bhold_11_9_q xarr.xcol11.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell9_q)
bhold_11_9_qb xarr.xcol11.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell9_qb)
bhold_12_9_q xarr.xcol12.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell9_q)
bhold_12_9_qb xarr.xcol12.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell9_qb)
bhold_13_9_q xarr.xcol13.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell9_q)
bhold_13_9_qb xarr.xcol13.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell9_qb)
bhold_14_9_q xarr.xcol14.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell9_q)
bhold_14_9_qb xarr.xcol14.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell9_qb)
bhold_15_9_q xarr.xcol15.xcell9_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell9_q)
bhold_15_9_qb xarr.xcol15.xcell9_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell9_qb)
bhold_0_10_q xarr.xcol0.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell10_q)
bhold_0_10_qb xarr.xcol0.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell10_qb)
bhold_1_10_q xarr.xcol1.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell10_q)
bhold_1_10_qb xarr.xcol1.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell10_qb)
bhold_2_10_q xarr.xcol2.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell10_q)
bhold_2_10_qb xarr.xcol2.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell10_qb)
bhold_3_10_q xarr.xcol3.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell10_q)
bhold_3_10_qb xarr.xcol3.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell10_qb)
bhold_4_10_q xarr.xcol4.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell10_q)
bhold_4_10_qb xarr.xcol4.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell10_qb)
bhold_5_10_q xarr.xcol5.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell10_q)
bhold_5_10_qb xarr.xcol5.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell10_qb)
bhold_6_10_q xarr.xcol6.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell10_q)
bhold_6_10_qb xarr.xcol6.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell10_qb)
bhold_7_10_q xarr.xcol7.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell10_q)
bhold_7_10_qb xarr.xcol7.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell10_qb)
bhold_8_10_q xarr.xcol8.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell10_q)
bhold_8_10_qb xarr.xcol8.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell10_qb)
bhold_9_10_q xarr.xcol9.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell10_q)
bhold_9_10_qb xarr.xcol9.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell10_qb)
bhold_10_10_q xarr.xcol10.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell10_q)
bhold_10_10_qb xarr.xcol10.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell10_qb)
bhold_11_10_q xarr.xcol11.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell10_q)
bhold_11_10_qb xarr.xcol11.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell10_qb)
bhold_12_10_q xarr.xcol12.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell10_q)
bhold_12_10_qb xarr.xcol12.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell10_qb)
bhold_13_10_q xarr.xcol13.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell10_q)
bhold_13_10_qb xarr.xcol13.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell10_qb)
bhold_14_10_q xarr.xcol14.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell10_q)
bhold_14_10_qb xarr.xcol14.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell10_qb)
bhold_15_10_q xarr.xcol15.xcell10_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell10_q)
bhold_15_10_qb xarr.xcol15.xcell10_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell10_qb)
bhold_0_11_q xarr.xcol0.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell11_q)
bhold_0_11_qb xarr.xcol0.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell11_qb)
bhold_1_11_q xarr.xcol1.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell11_q)
bhold_1_11_qb xarr.xcol1.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell11_qb)
bhold_2_11_q xarr.xcol2.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell11_q)
bhold_2_11_qb xarr.xcol2.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell11_qb)
bhold_3_11_q xarr.xcol3.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell11_q)
bhold_3_11_qb xarr.xcol3.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell11_qb)
bhold_4_11_q xarr.xcol4.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell11_q)
bhold_4_11_qb xarr.xcol4.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell11_qb)
bhold_5_11_q xarr.xcol5.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell11_q)
bhold_5_11_qb xarr.xcol5.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell11_qb)
bhold_6_11_q xarr.xcol6.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell11_q)
bhold_6_11_qb xarr.xcol6.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell11_qb)
bhold_7_11_q xarr.xcol7.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell11_q)
bhold_7_11_qb xarr.xcol7.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell11_qb)
bhold_8_11_q xarr.xcol8.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell11_q)
bhold_8_11_qb xarr.xcol8.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell11_qb)
bhold_9_11_q xarr.xcol9.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell11_q)
bhold_9_11_qb xarr.xcol9.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell11_qb)
bhold_10_11_q xarr.xcol10.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell11_q)
bhold_10_11_qb xarr.xcol10.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell11_qb)
bhold_11_11_q xarr.xcol11.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell11_q)
bhold_11_11_qb xarr.xcol11.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell11_qb)
bhold_12_11_q xarr.xcol12.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell11_q)
bhold_12_11_qb xarr.xcol12.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell11_qb)
bhold_13_11_q xarr.xcol13.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell11_q)
bhold_13_11_qb xarr.xcol13.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell11_qb)
bhold_14_11_q xarr.xcol14.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell11_q)
bhold_14_11_qb xarr.xcol14.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell11_qb)
bhold_15_11_q xarr.xcol15.xcell11_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell11_q)
bhold_15_11_qb xarr.xcol15.xcell11_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell11_qb)
bhold_0_12_q xarr.xcol0.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell12_q)
bhold_0_12_qb xarr.xcol0.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell12_qb)
bhold_1_12_q xarr.xcol1.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell12_q)
bhold_1_12_qb xarr.xcol1.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell12_qb)
bhold_2_12_q xarr.xcol2.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell12_q)
bhold_2_12_qb xarr.xcol2.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell12_qb)
bhold_3_12_q xarr.xcol3.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell12_q)
bhold_3_12_qb xarr.xcol3.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell12_qb)
bhold_4_12_q xarr.xcol4.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell12_q)
bhold_4_12_qb xarr.xcol4.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell12_qb)
bhold_5_12_q xarr.xcol5.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell12_q)
bhold_5_12_qb xarr.xcol5.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell12_qb)
bhold_6_12_q xarr.xcol6.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell12_q)
bhold_6_12_qb xarr.xcol6.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell12_qb)
bhold_7_12_q xarr.xcol7.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell12_q)
bhold_7_12_qb xarr.xcol7.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell12_qb)
bhold_8_12_q xarr.xcol8.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell12_q)
bhold_8_12_qb xarr.xcol8.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell12_qb)
bhold_9_12_q xarr.xcol9.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell12_q)
bhold_9_12_qb xarr.xcol9.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell12_qb)
bhold_10_12_q xarr.xcol10.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell12_q)
bhold_10_12_qb xarr.xcol10.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell12_qb)
bhold_11_12_q xarr.xcol11.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell12_q)
bhold_11_12_qb xarr.xcol11.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell12_qb)
bhold_12_12_q xarr.xcol12.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell12_q)
bhold_12_12_qb xarr.xcol12.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell12_qb)
bhold_13_12_q xarr.xcol13.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell12_q)
bhold_13_12_qb xarr.xcol13.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell12_qb)
bhold_14_12_q xarr.xcol14.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell12_q)
bhold_14_12_qb xarr.xcol14.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell12_qb)
bhold_15_12_q xarr.xcol15.xcell12_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell12_q)
bhold_15_12_qb xarr.xcol15.xcell12_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell12_qb)
bhold_0_13_q xarr.xcol0.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell13_q)
bhold_0_13_qb xarr.xcol0.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell13_qb)
bhold_1_13_q xarr.xcol1.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell13_q)
bhold_1_13_qb xarr.xcol1.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell13_qb)
bhold_2_13_q xarr.xcol2.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell13_q)
bhold_2_13_qb xarr.xcol2.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell13_qb)
bhold_3_13_q xarr.xcol3.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell13_q)
bhold_3_13_qb xarr.xcol3.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell13_qb)
bhold_4_13_q xarr.xcol4.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell13_q)
bhold_4_13_qb xarr.xcol4.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell13_qb)
bhold_5_13_q xarr.xcol5.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell13_q)
bhold_5_13_qb xarr.xcol5.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell13_qb)
bhold_6_13_q xarr.xcol6.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell13_q)
bhold_6_13_qb xarr.xcol6.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell13_qb)
bhold_7_13_q xarr.xcol7.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell13_q)
bhold_7_13_qb xarr.xcol7.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell13_qb)
bhold_8_13_q xarr.xcol8.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell13_q)
bhold_8_13_qb xarr.xcol8.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell13_qb)
bhold_9_13_q xarr.xcol9.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell13_q)
bhold_9_13_qb xarr.xcol9.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell13_qb)
bhold_10_13_q xarr.xcol10.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell13_q)
bhold_10_13_qb xarr.xcol10.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell13_qb)
bhold_11_13_q xarr.xcol11.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell13_q)
bhold_11_13_qb xarr.xcol11.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell13_qb)
bhold_12_13_q xarr.xcol12.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell13_q)
bhold_12_13_qb xarr.xcol12.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell13_qb)
bhold_13_13_q xarr.xcol13.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell13_q)
bhold_13_13_qb xarr.xcol13.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell13_qb)
bhold_14_13_q xarr.xcol14.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell13_q)
bhold_14_13_qb xarr.xcol14.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell13_qb)
bhold_15_13_q xarr.xcol15.xcell13_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell13_q)
bhold_15_13_qb xarr.xcol15.xcell13_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell13_qb)
bhold_0_14_q xarr.xcol0.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell14_q)
bhold_0_14_qb xarr.xcol0.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell14_qb)
bhold_1_14_q xarr.xcol1.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell14_q)
bhold_1_14_qb xarr.xcol1.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell14_qb)
bhold_2_14_q xarr.xcol2.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell14_q)
bhold_2_14_qb xarr.xcol2.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell14_qb)
bhold_3_14_q xarr.xcol3.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell14_q)
bhold_3_14_qb xarr.xcol3.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell14_qb)
bhold_4_14_q xarr.xcol4.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell14_q)
bhold_4_14_qb xarr.xcol4.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell14_qb)
bhold_5_14_q xarr.xcol5.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell14_q)
bhold_5_14_qb xarr.xcol5.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell14_qb)
bhold_6_14_q xarr.xcol6.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell14_q)
bhold_6_14_qb xarr.xcol6.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell14_qb)
bhold_7_14_q xarr.xcol7.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell14_q)
bhold_7_14_qb xarr.xcol7.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell14_qb)
bhold_8_14_q xarr.xcol8.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell14_q)
bhold_8_14_qb xarr.xcol8.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell14_qb)
bhold_9_14_q xarr.xcol9.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell14_q)
bhold_9_14_qb xarr.xcol9.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell14_qb)
bhold_10_14_q xarr.xcol10.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell14_q)
bhold_10_14_qb xarr.xcol10.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell14_qb)
bhold_11_14_q xarr.xcol11.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell14_q)
bhold_11_14_qb xarr.xcol11.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell14_qb)
bhold_12_14_q xarr.xcol12.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell14_q)
bhold_12_14_qb xarr.xcol12.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell14_qb)
bhold_13_14_q xarr.xcol13.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell14_q)
bhold_13_14_qb xarr.xcol13.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell14_qb)
bhold_14_14_q xarr.xcol14.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell14_q)
bhold_14_14_qb xarr.xcol14.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell14_qb)
bhold_15_14_q xarr.xcol15.xcell14_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell14_q)
bhold_15_14_qb xarr.xcol15.xcell14_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell14_qb)
bhold_0_15_q xarr.xcol0.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol0.xcell15_q)
bhold_0_15_qb xarr.xcol0.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol0.xcell15_qb)
bhold_1_15_q xarr.xcol1.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol1.xcell15_q)
bhold_1_15_qb xarr.xcol1.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol1.xcell15_qb)
bhold_2_15_q xarr.xcol2.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol2.xcell15_q)
bhold_2_15_qb xarr.xcol2.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol2.xcell15_qb)
bhold_3_15_q xarr.xcol3.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol3.xcell15_q)
bhold_3_15_qb xarr.xcol3.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol3.xcell15_qb)
bhold_4_15_q xarr.xcol4.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol4.xcell15_q)
bhold_4_15_qb xarr.xcol4.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol4.xcell15_qb)
bhold_5_15_q xarr.xcol5.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol5.xcell15_q)
bhold_5_15_qb xarr.xcol5.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol5.xcell15_qb)
bhold_6_15_q xarr.xcol6.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol6.xcell15_q)
bhold_6_15_qb xarr.xcol6.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol6.xcell15_qb)
bhold_7_15_q xarr.xcol7.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol7.xcell15_q)
bhold_7_15_qb xarr.xcol7.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol7.xcell15_qb)
bhold_8_15_q xarr.xcol8.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol8.xcell15_q)
bhold_8_15_qb xarr.xcol8.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol8.xcell15_qb)
bhold_9_15_q xarr.xcol9.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol9.xcell15_q)
bhold_9_15_qb xarr.xcol9.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol9.xcell15_qb)
bhold_10_15_q xarr.xcol10.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol10.xcell15_q)
bhold_10_15_qb xarr.xcol10.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol10.xcell15_qb)
bhold_11_15_q xarr.xcol11.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol11.xcell15_q)
bhold_11_15_qb xarr.xcol11.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol11.xcell15_qb)
bhold_12_15_q xarr.xcol12.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol12.xcell15_q)
bhold_12_15_qb xarr.xcol12.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol12.xcell15_qb)
bhold_13_15_q xarr.xcol13.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol13.xcell15_q)
bhold_13_15_qb xarr.xcol13.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol13.xcell15_qb)
bhold_14_15_q xarr.xcol14.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol14.xcell15_q)
bhold_14_15_qb xarr.xcol14.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol14.xcell15_qb)
bhold_15_15_q xarr.xcol15.xcell15_q 0 i=(1-stored)*0.1*v(hold_dc)*v(xarr.xcol15.xcell15_q)
bhold_15_15_qb xarr.xcol15.xcell15_qb 0 i=(1-(1-stored))*0.1*v(hold_dc)*v(xarr.xcol15.xcell15_qb)
bhold_canary0 xarr.xmonitor.fail0 0 i=0.1*v(hold_dc)*v(xarr.xmonitor.fail0)
bhold_canary1 xarr.xmonitor.fail1 0 i=0.1*v(hold_dc)*v(xarr.xmonitor.fail1)
bhold_canary2 xarr.xmonitor.fail2 0 i=0.1*v(hold_dc)*v(xarr.xmonitor.fail2)
bhold_canary3 xarr.xmonitor.fail3 0 i=0.1*v(hold_dc)*v(xarr.xmonitor.fail3)
bhold_sequencer xarr.xretention.xb 0 i=0.1*v(hold_dc)*v(xarr.xretention.xb)
bhold_retok xarr.xmonitor.ok_n 0 i=0.1*v(hold_dc)*v(xarr.xmonitor.ok_n)
