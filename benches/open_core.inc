* KARDIS core and coils as in kardis, with the stage-1 loop open between FBO and FBI
RS rfin 0 50
RL rfout 0 50
XCORE rfin mid vg1 gate src drain rfout ibias trim2 trim1 trim0 fbo fbi tank vdd 0 kardis_core
XL1 mid vg1 coil l={l_l1}
XLG mid gate coil l={l_lg}
XLS src 0 coil l={l_ls}
XLD drain vdd coil l={l_ld}
XLT tank 0 coil l={l_lt}
