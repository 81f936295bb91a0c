* arrays of units for the layout's netlist reader
.subckt unit3 d g s b
XU1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u pre_layout=0
XU2 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u pre_layout=0
XU3 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u pre_layout=0
.ends unit3

* units of two widths are no array
.subckt mixed d g s b
XU1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1
XU2 d g s b sg13_lv_nmos w=3u l=0.13u ng=1
.ends mixed

* one instance of four fingers
.subckt finger4 d g s b
XU1 d g s b sg13_lv_pmos w=8u l=1u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u pre_layout=0
.ends finger4

* two lines of several fingers are no array
.subckt finger2x2 d g s b
XU1 d g s b sg13_lv_pmos w=4u l=1u ng=2
XU2 d g s b sg13_lv_pmos w=4u l=1u ng=2
.ends finger2x2

.subckt top IN OUT VSS
XM1 OUT IN VSS VSS unit3
XM2 OUT IN VSS VSS unit3
XM3 OUT IN VSS VSS finger4
XM4 OUT IN VSS VSS finger2x2
.ends top

.subckt mixed_top IN OUT VSS
XM2 OUT IN VSS VSS mixed
.ends mixed_top
