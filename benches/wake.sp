* Hoplin wake: wake-up from a long sleep to within 1 dB of the final conversion gain
*
* PD high from t = 0 (the mixer asleep from the start: a long sleep), falls at 60 ns with a 1 ns
* edge; RF (-30 dBm) and LO (600 mV peak) run throughout. The run lasts 2.0 us after the edge, the
* specification's least (it lasted 2.1 us after an edge at 100 ns, and read the same figure at tt
* and ss_cold). Time-step ceiling 20 ps: at tt 10, 15 and 20 ps read the same figure, at ss_cold
* 15 and 20 ps (design notes, item 35).
* benches/wake.py takes per-IF-period amplitudes: final = mean over the last 0.5 us (spread under
* 0.2 dB), final gain >= 3 dB, sleeping amplitude >= 20 dB below final, else the bench fails; the
* figure is the time from the PD edge until the amplitude stays within 1 dB of final.

.include ../cells/hoplin.spice
.include fixture.spice
.param emf_rf=28.28m emf_lo=0.6 tr=2n

VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
XREF ibias vdd aux hoplin_bench_ref
BRFP erfp 0 V = {emf_rf/2}*min(time/tr,1)*sin(2*pi*1.9e9*time)
BRFN erfn 0 V = {-emf_rf/2}*min(time/tr,1)*sin(2*pi*1.9e9*time)
BLOP elop 0 V = {emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
BLON elon 0 V = {-emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
RRFP erfp rfp 50
RRFN erfn rfn 50
RLOP elop lop 50
RLON elon lon 50
VPD epd 0 PWL(0 {vdd} 60n {vdd} 61n 0)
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
save v(ifp) v(ifn) v(pd)
tran 5p 2060n 0 20p
wrdata wake.dat v(ifp) v(ifn) v(pd)
.endc
.end
