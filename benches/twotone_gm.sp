* Hoplin twotone_gm: the RF transconductor's own two-tone IIP3, with xa and xb held
*
* Where is the mixer's IM3 made? This bench holds the RF pair's drains xa and xb at their mean
* voltage with the LO running (measured in a first run of the whole mixer), so that the quad and
* the load no longer act on the pair: the current into the holding sources at the RF tones is the
* Gm stage's output alone (the bleeds and the quad carry no RF current at a fixed xa). Tones as in
* the twotone bench (1.895 and 1.905 GHz, -36 and -30 dBm a tone, LO on); the products lie at
* 1.885 and 1.915 GHz. benches/twotone_gm.py: one DFT a tone of I(VXA) - I(VXB) over 100 to 300 ns,
* IIP3 of the worse side. Compare with the twotone bench (the whole mixer) at the same corner.

.include ../cells/hoplin.spice
.include fixture.spice
.param emf_tone=14.17m emf_lo=0.6 tr=2n xadc=0.4 xbdc=0.4 rhold=1e12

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
* The hold on xa and xb: open (1 Tohm) in the first run, 1 mohm after.
VXA hxa 0 {xadc}
VXB hxb 0 {xbdc}
RHXA hxa xdut.xa {rhold}
RHXB hxb xdut.xb {rhold}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xa) v(xdut.xb)
tran 5p 60n 0 10p
meas tran xa_mean avg v(xdut.xa) from=20n to=60n
meas tran xb_mean avg v(xdut.xb) from=20n to=60n
echo "xa_hold_v = $&xa_mean"
echo "xb_hold_v = $&xb_mean"
alterparam xadc = $&xa_mean
alterparam xbdc = $&xb_mean
alterparam rhold = 1m
reset
save i(vxa) i(vxb) v(xdut.xa)
tran 5p 300n 0 10p
wrdata twotone_gm_low.dat i(vxa) i(vxb)
alterparam emf_tone = 28.28m
reset
save i(vxa) i(vxb) v(xdut.xa)
tran 5p 300n 0 10p
wrdata twotone_gm_high.dat i(vxa) i(vxb)
.endc
.end
