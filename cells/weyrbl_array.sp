* weyrbl 16 x 16 array (written by make_netlists.py)

.subckt weyrbl_array CLK SAE RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VREF RET RETCLR RETOK VDD VSS

* retention sequencer, supply monitor and headers
xretention RET ISO ISO_N GATE_P GATE_A1 GATE_A2 PRESET SAMPLE VDD VSS weyrbl_retention
xmonitor PRESET SAMPLE RETCLR RETOK VDDA VDD VSS weyrbl_monitor
xpower GATE_P GATE_A1 GATE_A2 VDDP VDDA VDD VSS weyrbl_power

* control and row decoder
xcontrol CLK SAE RE WE A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 RDEN WREN WEN SAEG PCH_N VDDP VSS weyrbl_control
xdecoder AQ0 AQ1 AQ2 AQ3 RDEN WREN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 ISO ISO_N VDDP VDDA VSS weyrbl_decoder

* write drivers
xdriver0 D0 CLK WEN ISO BL0 BLB0 VDDP VSS weyrbl_write_driver
xdriver1 D1 CLK WEN ISO BL1 BLB1 VDDP VSS weyrbl_write_driver
xdriver2 D2 CLK WEN ISO BL2 BLB2 VDDP VSS weyrbl_write_driver
xdriver3 D3 CLK WEN ISO BL3 BLB3 VDDP VSS weyrbl_write_driver
xdriver4 D4 CLK WEN ISO BL4 BLB4 VDDP VSS weyrbl_write_driver
xdriver5 D5 CLK WEN ISO BL5 BLB5 VDDP VSS weyrbl_write_driver
xdriver6 D6 CLK WEN ISO BL6 BLB6 VDDP VSS weyrbl_write_driver
xdriver7 D7 CLK WEN ISO BL7 BLB7 VDDP VSS weyrbl_write_driver
xdriver8 D8 CLK WEN ISO BL8 BLB8 VDDP VSS weyrbl_write_driver
xdriver9 D9 CLK WEN ISO BL9 BLB9 VDDP VSS weyrbl_write_driver
xdriver10 D10 CLK WEN ISO BL10 BLB10 VDDP VSS weyrbl_write_driver
xdriver11 D11 CLK WEN ISO BL11 BLB11 VDDP VSS weyrbl_write_driver
xdriver12 D12 CLK WEN ISO BL12 BLB12 VDDP VSS weyrbl_write_driver
xdriver13 D13 CLK WEN ISO BL13 BLB13 VDDP VSS weyrbl_write_driver
xdriver14 D14 CLK WEN ISO BL14 BLB14 VDDP VSS weyrbl_write_driver
xdriver15 D15 CLK WEN ISO BL15 BLB15 VDDP VSS weyrbl_write_driver

* columns
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL0 BLB0 PCH_N SAEG VREFI QB0 VDDA VDDP VSS weyrbl_column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL1 BLB1 PCH_N SAEG VREFI QB1 VDDA VDDP VSS weyrbl_column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL2 BLB2 PCH_N SAEG VREFI QB2 VDDA VDDP VSS weyrbl_column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL3 BLB3 PCH_N SAEG VREFI QB3 VDDA VDDP VSS weyrbl_column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL4 BLB4 PCH_N SAEG VREFI QB4 VDDA VDDP VSS weyrbl_column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL5 BLB5 PCH_N SAEG VREFI QB5 VDDA VDDP VSS weyrbl_column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL6 BLB6 PCH_N SAEG VREFI QB6 VDDA VDDP VSS weyrbl_column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL7 BLB7 PCH_N SAEG VREFI QB7 VDDA VDDP VSS weyrbl_column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL8 BLB8 PCH_N SAEG VREFI QB8 VDDA VDDP VSS weyrbl_column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL9 BLB9 PCH_N SAEG VREFI QB9 VDDA VDDP VSS weyrbl_column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL10 BLB10 PCH_N SAEG VREFI QB10 VDDA VDDP VSS weyrbl_column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL11 BLB11 PCH_N SAEG VREFI QB11 VDDA VDDP VSS weyrbl_column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL12 BLB12 PCH_N SAEG VREFI QB12 VDDA VDDP VSS weyrbl_column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL13 BLB13 PCH_N SAEG VREFI QB13 VDDA VDDP VSS weyrbl_column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL14 BLB14 PCH_N SAEG VREFI QB14 VDDA VDDP VSS weyrbl_column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL15 BLB15 PCH_N SAEG VREFI QB15 VDDA VDDP VSS weyrbl_column

* outputs, held at 0 while ISO is high
xisolation QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 ISO Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS weyrbl_isolation

* reference filter, 5 kOhm and sixteen RBL capacitances
* The capacitor balances the kickback of the sixteen latches against their bitlines,
* so its size follows the offset bench rather than a round ratio.
xreference_r VREF VREFI VSS rppd w=1u l=18.5u
xreference_c VREFI VSS cap_cmim w=17.5u l=17.5u

* wire loads
xwire_wl0 WL0 VSS cparasitic c=2f
xwire_rwl0 RWL0 VSS cparasitic c=2f
xwire_rwlb0 RWLB0 VSS cparasitic c=2f
xwire_wl1 WL1 VSS cparasitic c=2f
xwire_rwl1 RWL1 VSS cparasitic c=2f
xwire_rwlb1 RWLB1 VSS cparasitic c=2f
xwire_wl2 WL2 VSS cparasitic c=2f
xwire_rwl2 RWL2 VSS cparasitic c=2f
xwire_rwlb2 RWLB2 VSS cparasitic c=2f
xwire_wl3 WL3 VSS cparasitic c=2f
xwire_rwl3 RWL3 VSS cparasitic c=2f
xwire_rwlb3 RWLB3 VSS cparasitic c=2f
xwire_wl4 WL4 VSS cparasitic c=2f
xwire_rwl4 RWL4 VSS cparasitic c=2f
xwire_rwlb4 RWLB4 VSS cparasitic c=2f
xwire_wl5 WL5 VSS cparasitic c=2f
xwire_rwl5 RWL5 VSS cparasitic c=2f
xwire_rwlb5 RWLB5 VSS cparasitic c=2f
xwire_wl6 WL6 VSS cparasitic c=2f
xwire_rwl6 RWL6 VSS cparasitic c=2f
xwire_rwlb6 RWLB6 VSS cparasitic c=2f
xwire_wl7 WL7 VSS cparasitic c=2f
xwire_rwl7 RWL7 VSS cparasitic c=2f
xwire_rwlb7 RWLB7 VSS cparasitic c=2f
xwire_wl8 WL8 VSS cparasitic c=2f
xwire_rwl8 RWL8 VSS cparasitic c=2f
xwire_rwlb8 RWLB8 VSS cparasitic c=2f
xwire_wl9 WL9 VSS cparasitic c=2f
xwire_rwl9 RWL9 VSS cparasitic c=2f
xwire_rwlb9 RWLB9 VSS cparasitic c=2f
xwire_wl10 WL10 VSS cparasitic c=2f
xwire_rwl10 RWL10 VSS cparasitic c=2f
xwire_rwlb10 RWLB10 VSS cparasitic c=2f
xwire_wl11 WL11 VSS cparasitic c=2f
xwire_rwl11 RWL11 VSS cparasitic c=2f
xwire_rwlb11 RWLB11 VSS cparasitic c=2f
xwire_wl12 WL12 VSS cparasitic c=2f
xwire_rwl12 RWL12 VSS cparasitic c=2f
xwire_rwlb12 RWLB12 VSS cparasitic c=2f
xwire_wl13 WL13 VSS cparasitic c=2f
xwire_rwl13 RWL13 VSS cparasitic c=2f
xwire_rwlb13 RWLB13 VSS cparasitic c=2f
xwire_wl14 WL14 VSS cparasitic c=2f
xwire_rwl14 RWL14 VSS cparasitic c=2f
xwire_rwlb14 RWLB14 VSS cparasitic c=2f
xwire_wl15 WL15 VSS cparasitic c=2f
xwire_rwl15 RWL15 VSS cparasitic c=2f
xwire_rwlb15 RWLB15 VSS cparasitic c=2f
xwire_pch_n PCH_N VSS cparasitic c=3f
xwire_saeg SAEG VSS cparasitic c=3f
xwire_wen WEN VSS cparasitic c=12f
xwire_clk CLK VSS cparasitic c=12f
xwire_vrefi VREFI VSS cparasitic c=5f
xwire_iso ISO VSS cparasitic c=20f

.ends weyrbl_array
