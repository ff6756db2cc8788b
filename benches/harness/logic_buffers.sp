.subckt logic_buffers a8 a7 a6 a5 a4 a3 a2 a1 a0 ag ak
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd avss
* kit buffers drive the level shift, as the sar's own output cells will
xb8 code8 a8 dvdd avss sg13g2_buf_1
xb7 code7 a7 dvdd avss sg13g2_buf_1
xb6 code6 a6 dvdd avss sg13g2_buf_1
xb5 code5 a5 dvdd avss sg13g2_buf_1
xb4 code4 a4 dvdd avss sg13g2_buf_1
xb3 code3 a3 dvdd avss sg13g2_buf_1
xb2 code2 a2 dvdd avss sg13g2_buf_1
xb1 code1 a1 dvdd avss sg13g2_buf_1
xb0 code0 a0 dvdd avss sg13g2_buf_1
xbg g32 ag dvdd avss sg13g2_buf_1
xbk cmpclk ak dvdd avss sg13g2_buf_1
.ends logic_buffers
