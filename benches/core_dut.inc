* KARDIS core and coils as in kardis, the core instanced in the deck itself
* so that signoff can rename its inner nets once the core is extracted
XCORE rfin mid vg1 gate src drain rfout fs ibias trim2 trim1 trim0 fb fb tank vdd 0 kardis_core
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
