* Two small cells for the mismatch switch
.subckt pair_cell X G VDD VSS
XMN X G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP X G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XR G VSS VSS rppd w=0.5u l=10u
XP X VSS cparasitic c=5f
XMA X G VSS VSS pair_unit_a
XMB X G VSS VSS pair_unit_b
.ends pair_cell
.subckt pair_unit_a d g s b
XU1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1
XU2 d g s b sg13_lv_nmos w=1u l=0.13u ng=1
.ends pair_unit_a
.subckt pair_unit_b d g s b
XU1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1
.ends pair_unit_b
.subckt bias_cell B VSS
XMR B B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XC B VSS cap_cmim w=20u l=20u
.ends bias_cell
