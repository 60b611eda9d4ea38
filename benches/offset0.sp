* Hoplin offset0: the IF output offset with the LO running and no mismatch (systematic offset)
*
* The offset bench's circuit and stimulus without the kit's mismatch models: the schematic is
* symmetric and reads zero; on the extracted netlist whatever remains comes from the layout's own
* asymmetry (a route or coupling on one side only). The offset bench (benches/bias_cmd.py
* --mismatch) runs the same circuit and stimulus with one mismatch sample a run. LO on at 600 mV
* peak, no RF (the RF ports on their 50 ohm).
* benches/offset.py: the mean of V(IFP) - V(IFN) over whole LO periods from 30 ns to 40 ns. On the
* extracted mixer it lies within 0.0005 mV of the mean from 60 to 90 ns of a 90 ns run, at tt and
* ss_cold, the corner of the largest figure (design notes, item 35); the 60 to 90 ns mean lay within
* 0.004 mV of the one from 100 to 150 ns at the four corners and in 13 mismatch samples (extracted,
* full run of 2026-12-25): the run stops at 40 ns.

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
tran 5p 40n 0 10p
wrdata offset.dat v(ifp) v(ifn)
.endc
.end
