* ulutherm: analog front end with the synthesised control logic as kit cells

.include ulutherm_afe.sp
.include ../build/logic/ut_ctrl.sp

.subckt ulutherm vdd vss clk rst_n en osr0 osr1 osr2 code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 frac0 frac1 valid busy
xctrl vdd vss clk rst_n en osr0 osr1 osr2 bs pd rst code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 frac0 frac1 valid busy ut_ctrl
xafe vdd vss clk pd rst bs vo vm ulutherm_afe
cw_rst rst vss 15f
.ends ulutherm
