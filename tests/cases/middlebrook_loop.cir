* Known loop for the CMFB bench's reading (benches/gmc_cmfb.py): a driver of gain -10 with 250 ohm
* output resistance (x side) into a 1 kohm load (y side) that feeds the driver's input, broken by
* VZ (plus at y) with IZ injecting into x, as the bench does. The loop gain with its loading is
* 10 * 1k / (1k + 250) = 8 at every frequency; a 1 nF across the load adds a pole at
* 1/(2 pi 200 ohm 1 nF) = 796 kHz (the load's 1 kohm beside the driver's 250 ohm).
EA a 0 y 0 -10
RO a x 250
VZ y x dc 0 ac 0
IZ 0 x dc 0 ac 0
RL y 0 1k
CL y 0 1n
.control
set wr_singlescale
set wr_vecnames
alter @vz[acmag]=1
ac dec 20 1k 100meg
wrdata cmfb_n1_0_v.dat v(x) v(y)
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 20 1k 100meg
wrdata cmfb_n1_0_i.dat i(vz)
.endc
.end
