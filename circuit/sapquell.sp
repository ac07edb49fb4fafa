.subckt sapquell vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss

* front end
xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd vss sampler

xmain topp topn vinp vinn vres vref trk
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14
+ fup0 fup1 fup2 fup3 fup4 fup5 fdn0 fdn1 fdn2 fdn3 fdn4 fdn5 vdd vss cdac_main

xcoarse ctopp ctopn vinp vinn vres trk cup0 cup1 cup2 cdn0 cdn1 cdn2 vdd vss cdac_coarse

xreservoir vres vref ref_on aux0 aux1 aux2 aux3 aux4 aux5 aux6 aux7 aux8 rst0 rst1 rst2 rst3
+ rst4 rst5 vdd vss reservoir
xfollower vres test_en vres_test vdd vss test_follower

* comparators and their gated clocks, each joined to its top plates for its own search
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xgatem meval clkb vss vss vdd vdd clkm sky130_fd_sc_hd__nand2_1
xgatec ceval clkb vss vss vdd vdd clkc sky130_fd_sc_hd__nand2_1
xcmpm cinp cinn clkm cmpm cmpmb vdd vss comparator_main
xcmpc ccinp ccinn clkc cmpc cmpcb vdd vss comparator_coarse
xjoinm topp topn meval cinp cinn vdd vss comparator_join
xjoinc ctopp ctopn ceval ccinp ccinn vdd vss comparator_join

* control
xcontrol clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3 cmpm cmpc
+ trk tsh ref_on ceval meval cup0 cup1 cup2 cdn0 cdn1 cdn2
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14
+ fup0 fup1 fup2 fup3 fup4 fup5 fdn0 fdn1 fdn2 fdn3 fdn4 fdn5
+ aux0 aux1 aux2 aux3 aux4 aux5 aux6 aux7 aux8 rst0 rst1 rst2 rst3 rst4 rst5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vdd vss sar_control

* estimated wiring
cwtopp topp vss 20f
cwtopn topn vss 20f
cwctopp ctopp vss 5f
cwctopn ctopn vss 5f
cwvres vres vss 150f
cwvref vref vss 300f
.ends sapquell
