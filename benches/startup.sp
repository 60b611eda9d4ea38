* Hoplin startup: power-on with PD low
*
* VDD (and the reference mirror's own supply) ramps from 0 to vdd in 1 us with PD held low; LO
* and RF are off, so that the supply current and IF common mode are the bias network's alone.
* benches/startup.py: the time from VDD reaching 90% until the supply current and the IF common
* mode stay within 2% of their final values (the mean of the last 0.5 us, which must be settled).
* The run lasts 2.5 us after VDD reaches 90%.

.include ../cells/hoplin.spice
.include fixture.spice

VDD vdd 0 PWL(0 0 1u {vdd})
VAUX aux 0 PWL(0 0 1u {vdd})
XREF ibias vdd aux hoplin_bench_ref
RRFP rfp 0 50
RRFN rfn 0 50
RLOP lop 0 50
RLON lon 0 50
VPD epd 0 0
RPD epd pd 100
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(vdd) v(ifp) v(ifn)
tran 1n 3.4u 0 2n
wrdata startup.dat i(vdd) v(vdd) v(ifp) v(ifn)
.endc
.end
