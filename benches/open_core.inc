* KARDIS core and coils as in kardis, with the stage-1 loop open between FBO and FBI
RS rfin 0 50
RL rfout 0 50
XCORE rfin mid vg1 gate src drain rfout fs ibias trim2 trim1 trim0 fbo fbi tank vdd 0 kardis_core
XL1 mid vg1 coil l={l_l1}
XLG mid gate_coil coil l={l_lg}
XSG gate_coil gate strap l={l_strap_gate} r={r_strap_gate}
XSS src src_coil strap l={l_strap_src} r={r_strap_src}
XLS src_coil 0 coil l={l_ls}
XSD drain drain_coil strap l={l_strap_drain} r={r_strap_drain}
XLD drain_coil vdd coil l={l_ld}
XST tank tank_coil strap l={l_strap_tank} r={r_strap_tank}
XLT tank_coil 0 coil l={l_lt}
XSF fs fs_coil strap l={l_strap_fs} r={r_strap_fs}
XLO fs_coil 0 coil l={l_lo}
