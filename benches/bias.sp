* Hoplin bias: the quad's current I0 and the RF pair's headroom, LO running
*
* The project's own rows (the headroom budget of the plan): I0 per pair, M1's margin
* V(xa) - V(s1) - Vdsat(M1) at the LO-crossing minimum of V(xa), and the least switch Vds
* (min over the cycle of the lower IF pin less the higher of xa, xb). .op gives Vdsat(M1) (the
* model's vdss) and I0 with no LO; a 100 ns LO-only transient gives the rest, averaged or taken
* at its extreme over whole LO periods from 60 ns (benches/bias.py). The device currents are read
* from the schematic's instances (M3, M4 carry pair a's current; M5, M6 pair b's).
* This deck runs without mismatch; benches/bias_mm.sp is the same deck with the kit's mismatch
* models asked for, one mismatch sample a run.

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
op
let i0_op_ma = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]) * 1e3
let m1_vdsat_v = @n.xdut.xgm.xm1a.nsg13_lv_nmos[vdss]
let m1_id = @n.xdut.xgm.xm1a.nsg13_lv_nmos[ids] + @n.xdut.xgm.xm1b.nsg13_lv_nmos[ids] + @n.xdut.xgm.xm1c.nsg13_lv_nmos[ids] + @n.xdut.xgm.xm1d.nsg13_lv_nmos[ids]
let m1_id_ma = m1_id * 1e3
let bleed_share = @n.xdut.xgm.xmp1.nsg13_lv_pmos[ids] / m1_id
let xa_op_v = v(xdut.xa)
let vlb_v = v(xdut.vlb)
let vbn_v = v(xdut.vbn)
print i0_op_ma m1_vdsat_v m1_id_ma bleed_share xa_op_v vlb_v vbn_v
save v(xdut.xa) v(xdut.xb) v(ifp) v(ifn) v(xdut.xgm.s1) @n.xdut.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xquad.xm4.nsg13_lv_nmos[ids] @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]
tran 5p 100n 0 10p
let ia = @n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
let ib = @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]
wrdata bias.dat v(xdut.xa) v(xdut.xb) v(ifp) v(ifn) v(xdut.xgm.s1) ia ib
.endc
.end
