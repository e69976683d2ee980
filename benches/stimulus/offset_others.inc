* offset_others: the offset bench's other columns (written by make_stimulus.py)

xother1 other_bl1 vrefi saeg other_qb1 vdd 0 weyrbl_sense
xother_load1 other_q1 other_qb1 vbench 0 sg13g2_inv_1
xother_balance1 other_bl1 0 cap_cmim w=3.6u l=3.6u
xother_wire1 other_bl1 0 cparasitic c=9f
xother_precharge1 other_bl1 vdd vdd weyrbl_precharge
sother1 other_level other_bl1 start_control 0 start_switch
.ic v(xother1.qi)=0 v(other_qb1)={vdd}
xother2 other_bl2 vrefi saeg other_qb2 vdd 0 weyrbl_sense
xother_load2 other_q2 other_qb2 vbench 0 sg13g2_inv_1
xother_balance2 other_bl2 0 cap_cmim w=3.6u l=3.6u
xother_wire2 other_bl2 0 cparasitic c=9f
xother_precharge2 other_bl2 vdd vdd weyrbl_precharge
sother2 other_level other_bl2 start_control 0 start_switch
.ic v(xother2.qi)=0 v(other_qb2)={vdd}
xother3 other_bl3 vrefi saeg other_qb3 vdd 0 weyrbl_sense
xother_load3 other_q3 other_qb3 vbench 0 sg13g2_inv_1
xother_balance3 other_bl3 0 cap_cmim w=3.6u l=3.6u
xother_wire3 other_bl3 0 cparasitic c=9f
xother_precharge3 other_bl3 vdd vdd weyrbl_precharge
sother3 other_level other_bl3 start_control 0 start_switch
.ic v(xother3.qi)=0 v(other_qb3)={vdd}
xother4 other_bl4 vrefi saeg other_qb4 vdd 0 weyrbl_sense
xother_load4 other_q4 other_qb4 vbench 0 sg13g2_inv_1
xother_balance4 other_bl4 0 cap_cmim w=3.6u l=3.6u
xother_wire4 other_bl4 0 cparasitic c=9f
xother_precharge4 other_bl4 vdd vdd weyrbl_precharge
sother4 other_level other_bl4 start_control 0 start_switch
.ic v(xother4.qi)=0 v(other_qb4)={vdd}
xother5 other_bl5 vrefi saeg other_qb5 vdd 0 weyrbl_sense
xother_load5 other_q5 other_qb5 vbench 0 sg13g2_inv_1
xother_balance5 other_bl5 0 cap_cmim w=3.6u l=3.6u
xother_wire5 other_bl5 0 cparasitic c=9f
xother_precharge5 other_bl5 vdd vdd weyrbl_precharge
sother5 other_level other_bl5 start_control 0 start_switch
.ic v(xother5.qi)=0 v(other_qb5)={vdd}
xother6 other_bl6 vrefi saeg other_qb6 vdd 0 weyrbl_sense
xother_load6 other_q6 other_qb6 vbench 0 sg13g2_inv_1
xother_balance6 other_bl6 0 cap_cmim w=3.6u l=3.6u
xother_wire6 other_bl6 0 cparasitic c=9f
xother_precharge6 other_bl6 vdd vdd weyrbl_precharge
sother6 other_level other_bl6 start_control 0 start_switch
.ic v(xother6.qi)=0 v(other_qb6)={vdd}
xother7 other_bl7 vrefi saeg other_qb7 vdd 0 weyrbl_sense
xother_load7 other_q7 other_qb7 vbench 0 sg13g2_inv_1
xother_balance7 other_bl7 0 cap_cmim w=3.6u l=3.6u
xother_wire7 other_bl7 0 cparasitic c=9f
xother_precharge7 other_bl7 vdd vdd weyrbl_precharge
sother7 other_level other_bl7 start_control 0 start_switch
.ic v(xother7.qi)=0 v(other_qb7)={vdd}
xother8 other_bl8 vrefi saeg other_qb8 vdd 0 weyrbl_sense
xother_load8 other_q8 other_qb8 vbench 0 sg13g2_inv_1
xother_balance8 other_bl8 0 cap_cmim w=3.6u l=3.6u
xother_wire8 other_bl8 0 cparasitic c=9f
xother_precharge8 other_bl8 vdd vdd weyrbl_precharge
sother8 other_level other_bl8 start_control 0 start_switch
.ic v(xother8.qi)=0 v(other_qb8)={vdd}
xother9 other_bl9 vrefi saeg other_qb9 vdd 0 weyrbl_sense
xother_load9 other_q9 other_qb9 vbench 0 sg13g2_inv_1
xother_balance9 other_bl9 0 cap_cmim w=3.6u l=3.6u
xother_wire9 other_bl9 0 cparasitic c=9f
xother_precharge9 other_bl9 vdd vdd weyrbl_precharge
sother9 other_level other_bl9 start_control 0 start_switch
.ic v(xother9.qi)=0 v(other_qb9)={vdd}
xother10 other_bl10 vrefi saeg other_qb10 vdd 0 weyrbl_sense
xother_load10 other_q10 other_qb10 vbench 0 sg13g2_inv_1
xother_balance10 other_bl10 0 cap_cmim w=3.6u l=3.6u
xother_wire10 other_bl10 0 cparasitic c=9f
xother_precharge10 other_bl10 vdd vdd weyrbl_precharge
sother10 other_level other_bl10 start_control 0 start_switch
.ic v(xother10.qi)=0 v(other_qb10)={vdd}
xother11 other_bl11 vrefi saeg other_qb11 vdd 0 weyrbl_sense
xother_load11 other_q11 other_qb11 vbench 0 sg13g2_inv_1
xother_balance11 other_bl11 0 cap_cmim w=3.6u l=3.6u
xother_wire11 other_bl11 0 cparasitic c=9f
xother_precharge11 other_bl11 vdd vdd weyrbl_precharge
sother11 other_level other_bl11 start_control 0 start_switch
.ic v(xother11.qi)=0 v(other_qb11)={vdd}
xother12 other_bl12 vrefi saeg other_qb12 vdd 0 weyrbl_sense
xother_load12 other_q12 other_qb12 vbench 0 sg13g2_inv_1
xother_balance12 other_bl12 0 cap_cmim w=3.6u l=3.6u
xother_wire12 other_bl12 0 cparasitic c=9f
xother_precharge12 other_bl12 vdd vdd weyrbl_precharge
sother12 other_level other_bl12 start_control 0 start_switch
.ic v(xother12.qi)=0 v(other_qb12)={vdd}
xother13 other_bl13 vrefi saeg other_qb13 vdd 0 weyrbl_sense
xother_load13 other_q13 other_qb13 vbench 0 sg13g2_inv_1
xother_balance13 other_bl13 0 cap_cmim w=3.6u l=3.6u
xother_wire13 other_bl13 0 cparasitic c=9f
xother_precharge13 other_bl13 vdd vdd weyrbl_precharge
sother13 other_level other_bl13 start_control 0 start_switch
.ic v(xother13.qi)=0 v(other_qb13)={vdd}
xother14 other_bl14 vrefi saeg other_qb14 vdd 0 weyrbl_sense
xother_load14 other_q14 other_qb14 vbench 0 sg13g2_inv_1
xother_balance14 other_bl14 0 cap_cmim w=3.6u l=3.6u
xother_wire14 other_bl14 0 cparasitic c=9f
xother_precharge14 other_bl14 vdd vdd weyrbl_precharge
sother14 other_level other_bl14 start_control 0 start_switch
.ic v(xother14.qi)=0 v(other_qb14)={vdd}
xother15 other_bl15 vrefi saeg other_qb15 vdd 0 weyrbl_sense
xother_load15 other_q15 other_qb15 vbench 0 sg13g2_inv_1
xother_balance15 other_bl15 0 cap_cmim w=3.6u l=3.6u
xother_wire15 other_bl15 0 cparasitic c=9f
xother_precharge15 other_bl15 vdd vdd weyrbl_precharge
sother15 other_level other_bl15 start_control 0 start_switch
.ic v(xother15.qi)=0 v(other_qb15)={vdd}
