* Hoplin pd: power-down supply current, LO running and the bias reference live
*
* PD low (active) for 30 ns, then high with a 1 ns edge. The LO runs throughout, the 50 uA
* reference stays live (the IP must open its own IBIAS path). benches/pd.py: the mean VDD current
* from 500 ns after the edge over whole LO periods (to 630 ns: 99 ns, as long as the window of the
* earlier 700 ns run with its edge at 101 ns, which it matches to 0.0001 uA at tt and ff_hot; the
* sleep current still falls by 10% over that window, so it is not shortened: design notes, item
* 35). A failed operating point (ngspice's transient fallback) fails the bench.

.include ../cells/hoplin.spice
.include fixture.spice
.param emf_lo=0.6 tr=2n

VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
XREF ibias vdd aux hoplin_bench_ref
RRFP rfp 0 50
RRFN rfn 0 50
BLOP elop 0 V = {emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
BLON elon 0 V = {-emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
RLOP elop lop 50
RLON elon lon 50
VPD epd 0 PWL(0 0 30n 0 31n {vdd})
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
save i(vdd) v(ibias) v(pd)
tran 10p 630n 0 20p
wrdata pd.dat i(vdd) v(ibias)
.endc
.end
