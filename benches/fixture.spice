* Hoplin bench fixture: the bias reference that every bench uses (bench side, not part of the IP).
*
* 50 uA into IBIAS from VDD through a kit PMOS mirror output: a source with compliance, live in
* sleep too. The mirror's diode side is fed from its own supply aux, so its current is not
* counted; the output's current comes from VDD and is counted in supply current and power.
* L = 1 um for output resistance; 4 um wide, so the output keeps its current down to about
* VDD - 0.35 V and falls to zero when the IP opens its IBIAS path in power-down.
.subckt hoplin_bench_ref ibias vdd aux
XMRD rd rd aux aux sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
IREF rd 0 50u
XMRO ibias rd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends hoplin_bench_ref

* The IF filter's reference, as the mixer's at half the current: 25 uA into IBIASF from VDD through
* a kit PMOS mirror output, live in sleep too; the diode side from aux, not counted. The same 4 um
* by 1 um devices at half the current keep the output's compliance down to about VDD - 0.3 V.
.subckt hoplin_bench_reff ibiasf vdd aux
XMRD rd rd aux aux sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
IREF rd 0 25u
XMRO ibiasf rd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends hoplin_bench_reff
