* KARDIS wired as in kardis and kardis_core, with the stage-1 loop open between FBO and FBI
RS rfin 0 50
RL rfout 0 50
XMATCH rfin mid vg1 0 kardis_match
XMAIN gate src x drain vcas vdd 0 kardis_main
XCDS gate x fbo fbi vbn1 vbn2 vbp2 vdd 0 kardis_cds
XBIAS ibias vg1 vcas vbn1 vbn2 vbp2 vbf trim2 trim1 trim0 vdd 0 kardis_bias
XBUF drain rfout vbf vdd 0 kardis_buffer
XL1 mid vg1 coil l={l_l1}
XLG mid gate coil l={l_lg}
XLS src 0 coil l={l_ls}
XLD drain vdd coil l={l_ld}
