* Hoplin noise: DSB noise figure estimate from .noise with the quad held
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
* this clocked circuit is an estimate: the quad is held (glop at vlb + 300 mV, glon at vlb - 300 mV,
* through 1 mohm from a copy of vlb), .noise at 1.9 GHz gives F_held, the input-referred noise
* over that of the 100 ohm source held at 290 K. The source resistors are made noiseless here
* (noisy=0), so .noise gives the circuit's own input-referred noise at the corner's temperature,
* and benches/noise.py adds the source's 4 k 290 K 100 ohm (ngspice 45 gets a resistor's
* instance temp wrong in .noise; this avoids it). The switching
* conversion factor Gc/A_eff comes from this same bench: A_eff is the held gain at 1.9 GHz carried
* to 100 MHz by the ratio of the IF output impedances (a test current at the IF pins), and Gc the
* conversion gain of the transient that follows, once the holds are opened. benches/noise.py:
* F_DSB = F_held (A_eff/Gc)^2 / 2. F_held at 100 MHz is printed too (there the RF coupling
* capacitors are no short, so the gate bias resistors count); it is not the figure.
*
* One source makes the differential EMF: VRF drives erfp and ERFN copies it inverted onto erfn;
* the EMF is 2 V(erfp). In the transient BRF adds the RF tone in series with VRF.
*
* The deck names no device, only nets (signoff respells inner nets such as xdut.xquad.glop for an
* extracted netlist), so it runs on the schematic and on the extracted mixer alike. Each device's
* share of the output noise is the command bench noise_shares (benches/noise_shares.py), which
* finds the devices in the netlist and runs this deck's circuit with its own probes.

.include ../cells/hoplin.spice
.include fixture.spice
.param emf_rf=28.28m emf_lo=0.6 tr=2n

VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
XREF ibias vdd aux hoplin_bench_ref
BRF erft 0 V = {emf_rf/2}*min(time/tr,1)*sin(2*pi*1.9e9*time)
VRF erfp erft dc 0 ac 0
ERFN erfn 0 erfp 0 -1
RRFP erfp rfp 50 noisy=0
RRFN erfn rfn 50 noisy=0
BLOP elop 0 V = {emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
BLON elon 0 V = {-emf_lo/2}*min(time/tr,1)*sin(2*pi*1.8e9*time)
RLOP elop lop 50
RLON elon lon 50
VPD pd 0 0
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k
* IF test current for the output impedance (AC only).
IZ ifn ifp dc 0 ac 0

* The hold on the quad's gates, from a noiseless copy of vlb.
EHOLD hvlb 0 xdut.vlb 0 1
VHOLDP hp hvlb 0.3
VHOLDN hvlb hn 0.3
RHOLDP hp xdut.xquad.glop 1m noisy=0
RHOLDN hn xdut.xquad.glon 1m noisy=0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let held_p = v(xdut.xquad.glop) - v(xdut.vlb)
let held_n = v(xdut.xquad.glon) - v(xdut.vlb)
print held_p held_n
* held gain and output impedance at 1.9 GHz and 100 MHz
alter @vrf[acmag] = 0.5
ac lin 1 1.9e9 1.9e9
let a_rf = v(ifp) - v(ifn)
wrdata noise_arf.dat mag(a_rf)
ac lin 1 100e6 100e6
let a_if = v(ifp) - v(ifn)
wrdata noise_aif.dat mag(a_if)
alter @vrf[acmag] = 0
alter @iz[acmag] = 1
ac lin 1 1.9e9 1.9e9
let z_rf = v(ifp) - v(ifn)
wrdata noise_zrf.dat mag(z_rf)
ac lin 1 100e6 100e6
let z_if = v(ifp) - v(ifn)
wrdata noise_zif.dat mag(z_if)
alter @iz[acmag] = 0
alter @vrf[acmag] = 0.5
* held noise, referred to VRF (half the differential EMF)
noise v(ifp,ifn) vrf lin 1 1.9e9 1.9e9
wrdata noise_nrf.dat inoise_spectrum onoise_spectrum
noise v(ifp,ifn) vrf lin 1 100e6 100e6
wrdata noise_nif.dat inoise_spectrum onoise_spectrum
* open the holds: the conversion gain of the same bench
alter rholdp = 1e12
alter rholdn = 1e12
tran 5p 70n 0 10p
wrdata noise_conv.dat v(ifp) v(ifn)
.endc
.end
