* Hoplin twotone: two-tone IIP3 of the whole mixer on transistors (project rows, design review L1)
*
* Two RF tones at 1.895 and 1.905 GHz, each at -36 dBm and then at -30 dBm available from the
* 100 ohm differential source (peak EMF 14.17 and 28.28 mV a tone), each side through 50 ohm, both
* ramping in over 2 ns; LO 1.8 GHz at 600 mV peak differential EMF through 50 ohm a side. IF load
* 1 pF per side and 10 kohm across. PD held low. The IF tones fall at 95 and 105 MHz and the
* third-order products at 85 and 115 MHz; 5 MHz divides every tone, so the 200 ns window from
* 100 ns holds whole periods of all. One transient a level (alterparam and reset between them);
* benches/twotone.py takes one DFT a tone over the window and the IIP3 of the worse side, and
* fails unless the products rise 3 +/- 0.3 dB per dB between the levels. Time-step ceiling 5 ps:
* on the reduced extracted netlist (one instance with m a device) the IIP3 at tt reads +0.186,
* +0.068 and -0.580 dBm at 5, 10 and 15 ps, where Magic's netlist, one instance a finger, read
* +0.186, +0.188, +0.197 and -0.67 dBm at 5, 10, 15 and 20 ps: the two agree at 5 ps, and the
* reduced netlist at 5 ps takes a third of the finger-by-finger run's time at 15 ps (design
* notes, items 27, 35 and 36).

.include ../cells/hoplin.spice
.include fixture.spice
.param emf_tone=14.17m emf_lo=0.6 tr=2n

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

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 5p 300n 0 5p
wrdata twotone_low.dat v(ifp) v(ifn)
alterparam emf_tone=28.28m
reset
save v(ifp) v(ifn)
tran 5p 300n 0 5p
wrdata twotone_high.dat v(ifp) v(ifn)
.endc
.end
