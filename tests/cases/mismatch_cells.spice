* Two small cells for the mismatch switch
.subckt pair_cell X G VDD VSS
XMN X G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP X G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XR G VSS VSS rppd w=0.5u l=10u
XP X VSS cparasitic c=5f
.ends pair_cell
.subckt bias_cell B VSS
XMR B B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XC B VSS cap_cmim w=20u l=20u
.ends bias_cell
