* Hoplin two-tone circuit for the records (records/twotone_sweep.sp, records/mm_record.sp): the
* twotone bench's circuit and stimulus (benches/twotone.sp) with the level of one tone a parameter.
*
* Two RF tones at 1.895 and 1.905 GHz, each of peak EMF emf_tone from the 100 ohm differential
* source, each side through 50 ohm, ramping in over 2 ns; LO 1.8 GHz at 600 mV peak differential
* EMF through 50 ohm a side. IF load 1 pF per side and 10 kohm across. PD held low. The IF tones
* fall at 95 and 105 MHz, the third-order products at 85 and 115 MHz; 5 MHz divides every tone.

.include ../cells/hoplin.spice
.include ../benches/fixture.spice
.param emf_tone=28.28m emf_lo=0.6 tr=2n

VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
XREF ibias vdd aux hoplin_bench_ref
BRFP erfp 0 V = {emf_tone/2}*min(time/tr,1)*(sin(2*pi*1.895e9*time) + sin(2*pi*1.905e9*time))
BRFN erfn 0 V = {-emf_tone/2}*min(time/tr,1)*(sin(2*pi*1.895e9*time) + sin(2*pi*1.905e9*time))
BLOP elop 0 V = {emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
BLON elon 0 V = {-emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
RRFP erfp rfp 50
RRFN erfn rfn 50
RLOP elop lop 50
RLON elon lon 50
VPD pd 0 0
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k
