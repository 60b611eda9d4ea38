* Hand-made case for tests/test_netlist.py: the pair driven from ideal sources, so that the
* channel current is known from the drain source's own current. The test appends the probe lines
* that hoplin.netlist writes, and the kit's models by $PDK_ROOT.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include netlist_psp_pair.spice
VD d 0 dc VDRAIN
VG g 0 dc 0.7 ac 1
XDUT d g 0 0 pair
.control
set num_threads=1
op
PROBES
print ids_fwd ids_rev i_pair i_known
noise v(xdut.o) vg lin 1 1e6 1e6 1
print onoise_RPROBE
.endc
.end
