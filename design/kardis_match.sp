* KARDIS input match
.include sizes.inc
.subckt kardis_match RFIN MID VG1 VSS
* series arm of the high-pass section, 3.3 pF
XC1 RFIN MID cap_cmim w=47u l=47u
* VG1 decoupling, 2.4 pF, returns L1 to an AC ground
XCG VG1 VSS cap_cmim w=40u l=40u
.ends kardis_match
