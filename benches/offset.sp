* Hoplin offset: untrimmed IF output offset with the LO running, one mismatch sample a run
*
* The kit's mismatch models (the line below asks for them; signoff loads its own copy with the
* sample's seed); the circuit, sources and analysis are those of benches/offset0.sp, included
* whole: LO on at 600 mV peak, no RF (the RF ports on their 50 ohm). benches/offset.py: the mean
* of V(IFP) - V(IFN) over whole LO periods from 60 ns to 90 ns.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include offset0.sp
