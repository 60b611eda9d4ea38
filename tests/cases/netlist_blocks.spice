* Hand-made case for tests/test_netlist.py: two small blocks shaped like Hoplin's (one RF side with
* its degeneration and bleed, one switch pair with its LO bias), sizes chosen for the test only.

.subckt pair_gm rf xa vbn vbp vdd vss
XCC rf ga cap_cmim w=10u l=10u
XRB vbn ga vss rppd w=0.5u l=1.9u
* the RF device as two 2-finger instances: 4 fingers of 6 um
XM1A xa ga s1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=2.28p ps=14.36u pd=12.76u
XM1B xa ga s1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=2.28p ps=14.36u pd=12.76u
XRS s1 vss vss rppd w=4u l=1.7u
XMP xa vbp vdd vdd sg13_lv_pmos w=2.66u l=0.26u ng=2 as=0.452p ad=0.505p ps=3.34u pd=3.04u
+ $ the bleed
.ends pair_gm

.subckt pair_quad lop lon xa ifp ifn vlb vss
XCLP lop glop cap_cmim w=26u l=26u
XCLN lon glon cap_cmim w=26u l=26u
XRLP vlb glop vss rppd w=0.5u l=9.6u
XRLN vlb glon vss rppd w=0.5u l=9.6u
XM3 ifp glop xa vss sg13_lv_nmos w=7.5u l=0.13u ng=2 as=1.275p ad=1.425p ps=9.1u pd=8.26u
XM4 ifn glon xa vss sg13_lv_nmos w=7.5u l=0.13u ng=2 as=1.275p ad=1.425p ps=9.1u pd=8.26u ; second switch
XWLP glop vss cparasitic c=50f
.ends pair_quad
