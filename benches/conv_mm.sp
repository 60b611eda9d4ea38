* Hoplin conversion gain under mismatch: the conv deck (benches/conv.sp) with one mismatch sample a run
*
* The line below asks for the kit's mismatch models (signoff loads its own copy, seeded for the
* sample); the circuit, sources and analysis are those of benches/conv.sp, included whole.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include conv.sp
