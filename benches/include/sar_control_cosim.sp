.subckt sar_control clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3 cmpm cmpc trk tsh
+ ref_on ceval meval cup0 cup1 cup2 cdn0 cdn1 cdn2 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ up11 up12 up13 up14 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 fup0 fup1
+ fup2 fup3 fup4 fup5 fdn0 fdn1 fdn2 fdn3 fdn4 fdn5 aux0 aux1 aux2 aux3 aux4 aux5 aux6 aux7 aux8
+ rst0 rst1 rst2 rst3 rst4 rst5 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vdd vss

* pins to logic levels
abridge_in [ clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3 cmpm cmpc ] [ clk_d
+ rst_n_d start_d trim0_d trim1_d trim2_d test_en_d tc0_d tc1_d tc2_d tc3_d cmpm_d cmpc_d ]
+ sar_control_in

* rtl in icarus, $ROOT is the project root
alogic [ clk_d rst_n_d start_d trim0_d trim1_d trim2_d test_en_d tc0_d tc1_d tc2_d tc3_d cmpm_d
+ cmpc_d ] [ trk_d tsh_d ref_on_d ceval_d meval_d cup0_d cup1_d cup2_d cdn0_d cdn1_d cdn2_d
+ up0_d up1_d up2_d up3_d up4_d up5_d up6_d up7_d up8_d up9_d up10_d up11_d up12_d up13_d up14_d
+ dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d dn8_d dn9_d dn10_d dn11_d dn12_d dn13_d dn14_d
+ fup0_d fup1_d fup2_d fup3_d fup4_d fup5_d fdn0_d fdn1_d fdn2_d fdn3_d fdn4_d fdn5_d aux0_d
+ aux1_d aux2_d aux3_d aux4_d aux5_d aux6_d aux7_d aux8_d rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d dout0_d
+ dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dvalid_d ]
+ sar_control_logic

* logic levels to vdd-level drives
abridge_out [ trk_d tsh_d ref_on_d ceval_d meval_d cup0_d cup1_d cup2_d cdn0_d cdn1_d cdn2_d
+ up0_d up1_d up2_d up3_d up4_d up5_d up6_d up7_d up8_d up9_d up10_d up11_d up12_d up13_d up14_d
+ dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d dn8_d dn9_d dn10_d dn11_d dn12_d dn13_d dn14_d
+ fup0_d fup1_d fup2_d fup3_d fup4_d fup5_d fdn0_d fdn1_d fdn2_d fdn3_d fdn4_d fdn5_d aux0_d
+ aux1_d aux2_d aux3_d aux4_d aux5_d aux6_d aux7_d aux8_d rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d dout0_d
+ dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dvalid_d ] [ trk tsh
+ ref_on ceval meval cup0 cup1 cup2 cdn0 cdn1 cdn2 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ up11 up12 up13 up14 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 fup0 fup1
+ fup2 fup3 fup4 fup5 fdn0 fdn1 fdn2 fdn3 fdn4 fdn5 aux0 aux1 aux2 aux3 aux4 aux5 aux6 aux7 aux8
+ rst0 rst1 rst2 rst3 rst4 rst5 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid ]
+ sar_control_out

.model sar_control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_control.vvp"]
+ delay=100p
.model sar_control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1e-15
.ends sar_control
