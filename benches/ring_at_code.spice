* Quench ring at the code given by the parameter code, with its reference current and clock load

Iring vdd iref 20u
Rring vdd iref 1Meg
Rc0_high vdd code0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? 1k : 1e12}
Rc0_low code0 0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? 1e12 : 1k}
Rc1_high vdd code1 {(floor(code/2)-2*floor(code/4)) > 0.5 ? 1k : 1e12}
Rc1_low code1 0 {(floor(code/2)-2*floor(code/4)) > 0.5 ? 1e12 : 1k}
Rc2_high vdd code2 {(floor(code/4)-2*floor(code/8)) > 0.5 ? 1k : 1e12}
Rc2_low code2 0 {(floor(code/4)-2*floor(code/8)) > 0.5 ? 1e12 : 1k}
Rc3_high vdd code3 {(floor(code/8)-2*floor(code/16)) > 0.5 ? 1k : 1e12}
Rc3_low code3 0 {(floor(code/8)-2*floor(code/16)) > 0.5 ? 1e12 : 1k}
Rc4_high vdd code4 {(floor(code/16)-2*floor(code/32)) > 0.5 ? 1k : 1e12}
Rc4_low code4 0 {(floor(code/16)-2*floor(code/32)) > 0.5 ? 1e12 : 1k}
Rc5_high vdd code5 {(floor(code/32)-2*floor(code/64)) > 0.5 ? 1k : 1e12}
Rc5_low code5 0 {(floor(code/32)-2*floor(code/64)) > 0.5 ? 1e12 : 1k}
Xring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd 0 ring
Xqclk_load qclk 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
