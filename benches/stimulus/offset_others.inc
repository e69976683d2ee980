* offset_others: the offset bench's other columns (written by make_stimulus.py)

xother1 other_bl1 vrefi saeg other_q1 vdd 0 weyrbl_sense
xother_load1 other_qn1 other_q1 vbench 0 sg13g2_inv_1
xother_balance1 other_bl1 0 cap_cmim w=3.6u l=3.6u
xother_wire1 other_bl1 0 cparasitic c=9f
xother_precharge1 other_bl1 vdd vdd weyrbl_precharge
sother1 other_level other_bl1 start_control 0 start_switch
.ic v(xother1.qi)=0 v(xother1.qbi)={vdd}
xother2 other_bl2 vrefi saeg other_q2 vdd 0 weyrbl_sense
xother_load2 other_qn2 other_q2 vbench 0 sg13g2_inv_1
xother_balance2 other_bl2 0 cap_cmim w=3.6u l=3.6u
xother_wire2 other_bl2 0 cparasitic c=9f
xother_precharge2 other_bl2 vdd vdd weyrbl_precharge
sother2 other_level other_bl2 start_control 0 start_switch
.ic v(xother2.qi)=0 v(xother2.qbi)={vdd}
xother3 other_bl3 vrefi saeg other_q3 vdd 0 weyrbl_sense
xother_load3 other_qn3 other_q3 vbench 0 sg13g2_inv_1
xother_balance3 other_bl3 0 cap_cmim w=3.6u l=3.6u
xother_wire3 other_bl3 0 cparasitic c=9f
xother_precharge3 other_bl3 vdd vdd weyrbl_precharge
sother3 other_level other_bl3 start_control 0 start_switch
.ic v(xother3.qi)=0 v(xother3.qbi)={vdd}
xother4 other_bl4 vrefi saeg other_q4 vdd 0 weyrbl_sense
xother_load4 other_qn4 other_q4 vbench 0 sg13g2_inv_1
xother_balance4 other_bl4 0 cap_cmim w=3.6u l=3.6u
xother_wire4 other_bl4 0 cparasitic c=9f
xother_precharge4 other_bl4 vdd vdd weyrbl_precharge
sother4 other_level other_bl4 start_control 0 start_switch
.ic v(xother4.qi)=0 v(xother4.qbi)={vdd}
xother5 other_bl5 vrefi saeg other_q5 vdd 0 weyrbl_sense
xother_load5 other_qn5 other_q5 vbench 0 sg13g2_inv_1
xother_balance5 other_bl5 0 cap_cmim w=3.6u l=3.6u
xother_wire5 other_bl5 0 cparasitic c=9f
xother_precharge5 other_bl5 vdd vdd weyrbl_precharge
sother5 other_level other_bl5 start_control 0 start_switch
.ic v(xother5.qi)=0 v(xother5.qbi)={vdd}
xother6 other_bl6 vrefi saeg other_q6 vdd 0 weyrbl_sense
xother_load6 other_qn6 other_q6 vbench 0 sg13g2_inv_1
xother_balance6 other_bl6 0 cap_cmim w=3.6u l=3.6u
xother_wire6 other_bl6 0 cparasitic c=9f
xother_precharge6 other_bl6 vdd vdd weyrbl_precharge
sother6 other_level other_bl6 start_control 0 start_switch
.ic v(xother6.qi)=0 v(xother6.qbi)={vdd}
xother7 other_bl7 vrefi saeg other_q7 vdd 0 weyrbl_sense
xother_load7 other_qn7 other_q7 vbench 0 sg13g2_inv_1
xother_balance7 other_bl7 0 cap_cmim w=3.6u l=3.6u
xother_wire7 other_bl7 0 cparasitic c=9f
xother_precharge7 other_bl7 vdd vdd weyrbl_precharge
sother7 other_level other_bl7 start_control 0 start_switch
.ic v(xother7.qi)=0 v(xother7.qbi)={vdd}
xother8 other_bl8 vrefi saeg other_q8 vdd 0 weyrbl_sense
xother_load8 other_qn8 other_q8 vbench 0 sg13g2_inv_1
xother_balance8 other_bl8 0 cap_cmim w=3.6u l=3.6u
xother_wire8 other_bl8 0 cparasitic c=9f
xother_precharge8 other_bl8 vdd vdd weyrbl_precharge
sother8 other_level other_bl8 start_control 0 start_switch
.ic v(xother8.qi)=0 v(xother8.qbi)={vdd}
xother9 other_bl9 vrefi saeg other_q9 vdd 0 weyrbl_sense
xother_load9 other_qn9 other_q9 vbench 0 sg13g2_inv_1
xother_balance9 other_bl9 0 cap_cmim w=3.6u l=3.6u
xother_wire9 other_bl9 0 cparasitic c=9f
xother_precharge9 other_bl9 vdd vdd weyrbl_precharge
sother9 other_level other_bl9 start_control 0 start_switch
.ic v(xother9.qi)=0 v(xother9.qbi)={vdd}
xother10 other_bl10 vrefi saeg other_q10 vdd 0 weyrbl_sense
xother_load10 other_qn10 other_q10 vbench 0 sg13g2_inv_1
xother_balance10 other_bl10 0 cap_cmim w=3.6u l=3.6u
xother_wire10 other_bl10 0 cparasitic c=9f
xother_precharge10 other_bl10 vdd vdd weyrbl_precharge
sother10 other_level other_bl10 start_control 0 start_switch
.ic v(xother10.qi)=0 v(xother10.qbi)={vdd}
xother11 other_bl11 vrefi saeg other_q11 vdd 0 weyrbl_sense
xother_load11 other_qn11 other_q11 vbench 0 sg13g2_inv_1
xother_balance11 other_bl11 0 cap_cmim w=3.6u l=3.6u
xother_wire11 other_bl11 0 cparasitic c=9f
xother_precharge11 other_bl11 vdd vdd weyrbl_precharge
sother11 other_level other_bl11 start_control 0 start_switch
.ic v(xother11.qi)=0 v(xother11.qbi)={vdd}
xother12 other_bl12 vrefi saeg other_q12 vdd 0 weyrbl_sense
xother_load12 other_qn12 other_q12 vbench 0 sg13g2_inv_1
xother_balance12 other_bl12 0 cap_cmim w=3.6u l=3.6u
xother_wire12 other_bl12 0 cparasitic c=9f
xother_precharge12 other_bl12 vdd vdd weyrbl_precharge
sother12 other_level other_bl12 start_control 0 start_switch
.ic v(xother12.qi)=0 v(xother12.qbi)={vdd}
xother13 other_bl13 vrefi saeg other_q13 vdd 0 weyrbl_sense
xother_load13 other_qn13 other_q13 vbench 0 sg13g2_inv_1
xother_balance13 other_bl13 0 cap_cmim w=3.6u l=3.6u
xother_wire13 other_bl13 0 cparasitic c=9f
xother_precharge13 other_bl13 vdd vdd weyrbl_precharge
sother13 other_level other_bl13 start_control 0 start_switch
.ic v(xother13.qi)=0 v(xother13.qbi)={vdd}
xother14 other_bl14 vrefi saeg other_q14 vdd 0 weyrbl_sense
xother_load14 other_qn14 other_q14 vbench 0 sg13g2_inv_1
xother_balance14 other_bl14 0 cap_cmim w=3.6u l=3.6u
xother_wire14 other_bl14 0 cparasitic c=9f
xother_precharge14 other_bl14 vdd vdd weyrbl_precharge
sother14 other_level other_bl14 start_control 0 start_switch
.ic v(xother14.qi)=0 v(xother14.qbi)={vdd}
xother15 other_bl15 vrefi saeg other_q15 vdd 0 weyrbl_sense
xother_load15 other_qn15 other_q15 vbench 0 sg13g2_inv_1
xother_balance15 other_bl15 0 cap_cmim w=3.6u l=3.6u
xother_wire15 other_bl15 0 cparasitic c=9f
xother_precharge15 other_bl15 vdd vdd weyrbl_precharge
sother15 other_level other_bl15 start_control 0 start_switch
.ic v(xother15.qi)=0 v(xother15.qbi)={vdd}
