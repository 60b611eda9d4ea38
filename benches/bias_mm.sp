* Hoplin bias under mismatch: the bias deck (benches/bias.sp) with one mismatch sample a run
*
* The line below asks for the kit's mismatch models (signoff loads its own copy, seeded for the
* sample); the circuit, sources and analyses are those of benches/bias.sp, included whole.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include bias.sp
