* weyrbl whole-array harness

* macro cells
.include ../cells/weyrbl_bitcell.sp
.include ../cells/weyrbl_precharge.sp
.include ../cells/weyrbl_sense.sp
.include ../cells/weyrbl_inv.sp
.include ../cells/weyrbl_nand2.sp
.include ../cells/weyrbl_nand3.sp
.include ../cells/weyrbl_flop.sp
.include ../cells/weyrbl_write_driver.sp
.include ../cells/weyrbl_decoder.sp
.include ../cells/weyrbl_control.sp
.include ../cells/weyrbl_power.sp
.include ../cells/weyrbl_retention.sp
.include ../cells/weyrbl_monitor.sp
.include ../cells/weyrbl_nor2.sp
.include ../cells/weyrbl_isolation.sp
.include ../cells/weyrbl_column.sp
.include ../cells/weyrbl_array.sp

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock from a 50 Ohm source with 200 ps edges, SAE through a kit buffer
* With clock_on at 0 both stay low and their period stretches to 1 s, so a hold run has no edges to step through.
* CLK takes the source straight, with 100 fF of pin and trace; CLK sits 1 Ohm behind the source's
* node, as in the runs that checked this drive. With the kit's sg13g2_buf_8 in between and 20 fF on
* its input, runs stopped on 'timestep too small' at that input 0.5 to 1.2 ns after a rising edge
* (checkerboard at typical at 586 ns, pattern bench at sf at 185 ns) and the read's operating point
* failed at slow at the buffer's inner node. Without the buffer, 20 fF and 100 ps edges stopped the
* pattern bench at slow at 5.65 ns at the same node, and 200 Ohm behind the source at 5.77 ns;
* 100 fF or 200 ps edges each ran through, but both together stopped it at slow at 5.749 ns, so the
* pattern bench runs at reltol 1e-4 (doc/failures.md).
vclock clock_drive 0 pulse(0 {clock_on*vdd} 5n 200p 200p 9.8n {20n + (1-clock_on)*1})
rclock clock_drive clock_source 50
rclock_pin clock_source clk 1
xclock_pin clock_source 0 cparasitic c=100f
* SAE rises sae_phase after CLK and falls 1 ns before it
.param sae_phase=3n
vsae sae_drive 0 pulse(0 {clock_on*vdd} {5n + sae_phase} 100p 100p {9n - sae_phase} {20n + (1-clock_on)*1})
rsae sae_drive sae_source 50
xsae sae sae_source vbench 0 sg13g2_buf_2

* retention request and RETOK clear, idle unless a bench sets their times
* ret_start is RET's level before it rises, VDD for a bench that starts in retention
.param ret_rise=1 ret_fall=2 retclr_at=1 ret_start=0
vret ret_drive 0 pwl(0 {ret_start} {ret_rise} {ret_start} {ret_rise+100p} {vdd} {ret_fall} {vdd} {ret_fall+100p} 0)
rret ret_drive ret 50
vretclr retclr_drive 0 pwl(0 0 {retclr_at} 0 {retclr_at+100p} {vdd} {retclr_at+5n} {vdd} {retclr_at+5.1n} 0)
rretclr retclr_drive retclr 50

* controller flops, cleared for the first edge
vreset reset_drive 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_drive reset_b 50
xflop_re re clk next_re reset_b vbench 0 sg13g2_dfrbpq_1
xflop_we we clk next_we reset_b vbench 0 sg13g2_dfrbpq_1
xflop_a0 a0 clk next_a0 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_a1 a1 clk next_a1 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_a2 a2 clk next_a2 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_a3 a3 clk next_a3 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d0 d0 clk next_d0 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d1 d1 clk next_d1 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d2 d2 clk next_d2 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d3 d3 clk next_d3 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d4 d4 clk next_d4 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d5 d5 clk next_d5 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d6 d6 clk next_d6 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d7 d7 clk next_d7 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d8 d8 clk next_d8 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d9 d9 clk next_d9 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d10 d10 clk next_d10 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d11 d11 clk next_d11 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d12 d12 clk next_d12 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d13 d13 clk next_d13 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d14 d14 clk next_d14 reset_b vbench 0 sg13g2_dfrbpq_1
xflop_d15 d15 clk next_d15 reset_b vbench 0 sg13g2_dfrbpq_1

* macro
xarr clk sae re we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref ret retclr retok vdd 0 weyrbl_array

* output loads
xload0 qn0 q0 vbench 0 sg13g2_inv_1
xload1 qn1 q1 vbench 0 sg13g2_inv_1
xload2 qn2 q2 vbench 0 sg13g2_inv_1
xload3 qn3 q3 vbench 0 sg13g2_inv_1
xload4 qn4 q4 vbench 0 sg13g2_inv_1
xload5 qn5 q5 vbench 0 sg13g2_inv_1
xload6 qn6 q6 vbench 0 sg13g2_inv_1
xload7 qn7 q7 vbench 0 sg13g2_inv_1
xload8 qn8 q8 vbench 0 sg13g2_inv_1
xload9 qn9 q9 vbench 0 sg13g2_inv_1
xload10 qn10 q10 vbench 0 sg13g2_inv_1
xload11 qn11 q11 vbench 0 sg13g2_inv_1
xload12 qn12 q12 vbench 0 sg13g2_inv_1
xload13 qn13 q13 vbench 0 sg13g2_inv_1
xload14 qn14 q14 vbench 0 sg13g2_inv_1
xload15 qn15 q15 vbench 0 sg13g2_inv_1
xload_retok retokn retok vbench 0 sg13g2_inv_1
