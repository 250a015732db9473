* txpa_top: the macro

.subckt txpa_top vdd vss vddc vssc rf_inp rf_inn ref_clk pd mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7
+ txo0 txo1 txo2 rtn0 rtn1 rtn2 ready
xseq vddc vssc ref_clk pd mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7
+ awake bleed div_rst_n ret_rst_n drv_en fc_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ready txpa_seq
xcore vdd vss vddc vssc rf_inp rf_inn awake bleed div_rst_n ret_rst_n fc_en drv_en
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 txo0 txo1 txo2 rtn0 rtn1 rtn2 txpa_core
.ends txpa_top
