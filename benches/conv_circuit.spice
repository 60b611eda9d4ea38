* Hoplin conv circuit: the whole mixer with the conversion stimulus, shared by benches/conv.sp
* and benches/conv_mm.sp (each adds its own analysis).
*
* RF 1.9 GHz at -30 dBm available from 100 ohm differential (28.28 mV peak EMF), LO 1.8 GHz at
* 600 mV peak differential EMF, each side through 50 ohm; both tones ramp in over 2 ns.
* IF load 1 pF per side to ground and 10 kohm across. PD held low (active).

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
VPD pd 0 0
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k
