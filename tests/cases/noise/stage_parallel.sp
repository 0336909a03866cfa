* cells for tests/test_noise.tcl: a stage whose devices are drawn as parallel instances, and
* copies of it that the stage measurement must refuse (each named for its fault)
.subckt stage in out vctrl vbp vdd vss
*.PININFO in:I out:O vctrl:I vbp:I vdd:B vss:B
N1 out in ps vdd pmos_lvt l=20n nfin=64
N1_2 out in ps vdd pmos_lvt l=20n nfin=64
N2 out in ns vss nmos_lvt l=20n nfin=128
Nfoot ns vctrl vss vss nmos_slvt l=40n nfin=5
Nfoot_b ns vctrl vss vss nmos_slvt l=40n nfin=5
Nfloor ns vdd vss vss nmos_slvt l=40n nfin=6
Nlong ns vctrl vss vss nmos_slvt l=80n nfin=5
Cw_out out vss 1f
.ends
.subckt stage_garbled in out vctrl vbp vdd vss
N1 out in ps vdd pmos_lvt l=20n nfin=64
N1_2 out in ps
.ends
.subckt stage_nonfin in out vctrl vbp vdd vss
N1 out in ps vdd pmos_lvt l=20n nfin=64
N1_2 out in ps vdd pmos_lvt l=20n
.ends
.subckt stage_twice in out vctrl vbp vdd vss
N1 out in ps vdd pmos_lvt l=20n nfin=64
N1 out in ps vdd pmos_lvt l=20n nfin=64
.ends
.subckt stage_other in out vctrl vbp vdd vss
N1 out in ps vdd pmos_lvt l=20n nfin=64
M2 out in ns vss nmos_lvt l=20n nfin=64
.ends
.subckt stage_sub in out vctrl vbp vdd vss
N1 out in ps vdd pmos_lvt l=20n nfin=64
X2 out in ns vss half
.ends
.subckt stage_cont in out vctrl vbp vdd vss
N1 out in ps vdd pmos_lvt
+ l=20n nfin=64
.ends
