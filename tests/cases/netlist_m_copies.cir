* Hand-made case for tests/test_netlist.py: one 6 um NMOS finger written as FINGERS copies (xa,
* from netlist_m_copies_a.spice, which the test writes) and as one instance with m = FINGERS (xb),
* each with its own drain resistor and the same gate. The test appends the probe lines and reads
* ids, vdss and each device's output noise at 100 MHz.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include netlist_m_copies_a.spice
.include netlist_m_copies_b.spice
VDD vdd 0 1.2
VG g 0 dc 0.6 ac 1
RA vdd da 100
RB vdd db 100
XA da g 0 0 copies
XB db g 0 0 one
.control
set num_threads=1
op
PROBES
print ids_a ids_b vdss_a vdss_b v(da) v(db)
noise v(da) vg lin 1 1e8 1e8 1
NOISE_A
print noise_a
noise v(db) vg lin 1 1e8 1e8 1
NOISE_B
print noise_b
.endc
.end
