.subckt clearshuffle_sar VINP VINN VREF VDDA VDDD VSS TRACK_B COMP_CLK
+ UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 UPB7 UPB8 UPB9 UPB10 UPB11 UPB12 UPB13 UPB14 UPB15 UPB16 UPB17 UPB18 UPB19 UPB20 UPB21 UPB22 UPB23 UPB24 UPB25 UPB26 UPB27 UPB28 UPB29 UPB30
+ UNB0 UNB1 UNB2 UNB3 UNB4 UNB5 UNB6 UNB7 UNB8 UNB9 UNB10 UNB11 UNB12 UNB13 UNB14 UNB15 UNB16 UNB17 UNB18 UNB19 UNB20 UNB21 UNB22 UNB23 UNB24 UNB25 UNB26 UNB27 UNB28 UNB29 UNB30
+ LPB3 LPB2 LPB1 LPB0 LNB3 LNB2 LNB1 LNB0 COMP_P COMP_N

* SAMPLING
* one interface inverter per switch, so each bootstrap sees a kit cell's edge and drive
xinv_track_p track_p TRACK_B VDDD VSS sg13g2_inv_1
xinv_track_n track_n TRACK_B VDDD VSS sg13g2_inv_1
xswitch_p VINP top_p track_p VDDA VSS bootstrap_switch
xswitch_n VINN top_n track_n VDDA VSS bootstrap_switch

* CDAC
xside_p top_p
+ unit_p0 unit_p1 unit_p2 unit_p3 unit_p4 unit_p5 unit_p6 unit_p7 unit_p8 unit_p9 unit_p10
+ unit_p11 unit_p12 unit_p13 unit_p14 unit_p15 unit_p16 unit_p17 unit_p18 unit_p19 unit_p20
+ unit_p21 unit_p22 unit_p23 unit_p24 unit_p25 unit_p26 unit_p27 unit_p28 unit_p29 unit_p30
+ lsb_p3 lsb_p2 lsb_p1 lsb_p0 VREF VSS cdac_side
xside_n top_n
+ unit_n0 unit_n1 unit_n2 unit_n3 unit_n4 unit_n5 unit_n6 unit_n7 unit_n8 unit_n9 unit_n10
+ unit_n11 unit_n12 unit_n13 unit_n14 unit_n15 unit_n16 unit_n17 unit_n18 unit_n19 unit_n20
+ unit_n21 unit_n22 unit_n23 unit_n24 unit_n25 unit_n26 unit_n27 unit_n28 unit_n29 unit_n30
+ lsb_n3 lsb_n2 lsb_n1 lsb_n0 VREF VSS cdac_side

* COMPARATOR
xbuf_comp_clk comp_clk_b COMP_CLK VDDD VSS sg13g2_buf_1
xcomparator top_p top_n comp_clk_b decision_p decision_n VDDA VSS two_stage_comparator
xbuf_decision_p COMP_P decision_p VDDD VSS sg13g2_buf_1
xbuf_decision_n COMP_N decision_n VDDD VSS sg13g2_buf_1

* BOTTOM-PLATE CONTROL INVERTERS
xinv_up0 unit_p0 UPB0 VDDD VSS sg13g2_inv_1
xinv_up1 unit_p1 UPB1 VDDD VSS sg13g2_inv_1
xinv_up2 unit_p2 UPB2 VDDD VSS sg13g2_inv_1
xinv_up3 unit_p3 UPB3 VDDD VSS sg13g2_inv_1
xinv_up4 unit_p4 UPB4 VDDD VSS sg13g2_inv_1
xinv_up5 unit_p5 UPB5 VDDD VSS sg13g2_inv_1
xinv_up6 unit_p6 UPB6 VDDD VSS sg13g2_inv_1
xinv_up7 unit_p7 UPB7 VDDD VSS sg13g2_inv_1
xinv_up8 unit_p8 UPB8 VDDD VSS sg13g2_inv_1
xinv_up9 unit_p9 UPB9 VDDD VSS sg13g2_inv_1
xinv_up10 unit_p10 UPB10 VDDD VSS sg13g2_inv_1
xinv_up11 unit_p11 UPB11 VDDD VSS sg13g2_inv_1
xinv_up12 unit_p12 UPB12 VDDD VSS sg13g2_inv_1
xinv_up13 unit_p13 UPB13 VDDD VSS sg13g2_inv_1
xinv_up14 unit_p14 UPB14 VDDD VSS sg13g2_inv_1
xinv_up15 unit_p15 UPB15 VDDD VSS sg13g2_inv_1
xinv_up16 unit_p16 UPB16 VDDD VSS sg13g2_inv_1
xinv_up17 unit_p17 UPB17 VDDD VSS sg13g2_inv_1
xinv_up18 unit_p18 UPB18 VDDD VSS sg13g2_inv_1
xinv_up19 unit_p19 UPB19 VDDD VSS sg13g2_inv_1
xinv_up20 unit_p20 UPB20 VDDD VSS sg13g2_inv_1
xinv_up21 unit_p21 UPB21 VDDD VSS sg13g2_inv_1
xinv_up22 unit_p22 UPB22 VDDD VSS sg13g2_inv_1
xinv_up23 unit_p23 UPB23 VDDD VSS sg13g2_inv_1
xinv_up24 unit_p24 UPB24 VDDD VSS sg13g2_inv_1
xinv_up25 unit_p25 UPB25 VDDD VSS sg13g2_inv_1
xinv_up26 unit_p26 UPB26 VDDD VSS sg13g2_inv_1
xinv_up27 unit_p27 UPB27 VDDD VSS sg13g2_inv_1
xinv_up28 unit_p28 UPB28 VDDD VSS sg13g2_inv_1
xinv_up29 unit_p29 UPB29 VDDD VSS sg13g2_inv_1
xinv_up30 unit_p30 UPB30 VDDD VSS sg13g2_inv_1
xinv_lp3 lsb_p3 LPB3 VDDD VSS sg13g2_inv_1
xinv_lp2 lsb_p2 LPB2 VDDD VSS sg13g2_inv_1
xinv_lp1 lsb_p1 LPB1 VDDD VSS sg13g2_inv_1
xinv_lp0 lsb_p0 LPB0 VDDD VSS sg13g2_inv_1
xinv_un0 unit_n0 UNB0 VDDD VSS sg13g2_inv_1
xinv_un1 unit_n1 UNB1 VDDD VSS sg13g2_inv_1
xinv_un2 unit_n2 UNB2 VDDD VSS sg13g2_inv_1
xinv_un3 unit_n3 UNB3 VDDD VSS sg13g2_inv_1
xinv_un4 unit_n4 UNB4 VDDD VSS sg13g2_inv_1
xinv_un5 unit_n5 UNB5 VDDD VSS sg13g2_inv_1
xinv_un6 unit_n6 UNB6 VDDD VSS sg13g2_inv_1
xinv_un7 unit_n7 UNB7 VDDD VSS sg13g2_inv_1
xinv_un8 unit_n8 UNB8 VDDD VSS sg13g2_inv_1
xinv_un9 unit_n9 UNB9 VDDD VSS sg13g2_inv_1
xinv_un10 unit_n10 UNB10 VDDD VSS sg13g2_inv_1
xinv_un11 unit_n11 UNB11 VDDD VSS sg13g2_inv_1
xinv_un12 unit_n12 UNB12 VDDD VSS sg13g2_inv_1
xinv_un13 unit_n13 UNB13 VDDD VSS sg13g2_inv_1
xinv_un14 unit_n14 UNB14 VDDD VSS sg13g2_inv_1
xinv_un15 unit_n15 UNB15 VDDD VSS sg13g2_inv_1
xinv_un16 unit_n16 UNB16 VDDD VSS sg13g2_inv_1
xinv_un17 unit_n17 UNB17 VDDD VSS sg13g2_inv_1
xinv_un18 unit_n18 UNB18 VDDD VSS sg13g2_inv_1
xinv_un19 unit_n19 UNB19 VDDD VSS sg13g2_inv_1
xinv_un20 unit_n20 UNB20 VDDD VSS sg13g2_inv_1
xinv_un21 unit_n21 UNB21 VDDD VSS sg13g2_inv_1
xinv_un22 unit_n22 UNB22 VDDD VSS sg13g2_inv_1
xinv_un23 unit_n23 UNB23 VDDD VSS sg13g2_inv_1
xinv_un24 unit_n24 UNB24 VDDD VSS sg13g2_inv_1
xinv_un25 unit_n25 UNB25 VDDD VSS sg13g2_inv_1
xinv_un26 unit_n26 UNB26 VDDD VSS sg13g2_inv_1
xinv_un27 unit_n27 UNB27 VDDD VSS sg13g2_inv_1
xinv_un28 unit_n28 UNB28 VDDD VSS sg13g2_inv_1
xinv_un29 unit_n29 UNB29 VDDD VSS sg13g2_inv_1
xinv_un30 unit_n30 UNB30 VDDD VSS sg13g2_inv_1
xinv_ln3 lsb_n3 LNB3 VDDD VSS sg13g2_inv_1
xinv_ln2 lsb_n2 LNB2 VDDD VSS sg13g2_inv_1
xinv_ln1 lsb_n1 LNB1 VDDD VSS sg13g2_inv_1
xinv_ln0 lsb_n0 LNB0 VDDD VSS sg13g2_inv_1
.ends clearshuffle_sar
