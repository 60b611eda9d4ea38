* Hoplin offset: untrimmed IF output offset with the LO running, one mismatch sample a run
*
* The kit's mismatch models (the line below asks for them; signoff loads its own copy with the
* sample's seed). LO on at 600 mV peak, no RF (the RF ports on their 50 ohm). benches/offset.py:
* the mean of V(IFP) - V(IFN) over whole LO periods from 100 ns to 150 ns.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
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
VPD pd 0 0
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 5p 150n 0 10p
wrdata offset.dat v(ifp) v(ifn)
.endc
.end
