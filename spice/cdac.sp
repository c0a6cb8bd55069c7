.subckt cdac vinp vinn sump sumn outp outn vrefp vrefn vcm
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ park vdd vss
* thermometer units, therm[i] to unit i
xunit0 sump sumn vrefp vrefn therm0 vdd vss dac_unit
xunit1 sump sumn vrefp vrefn therm1 vdd vss dac_unit
xunit2 sump sumn vrefp vrefn therm2 vdd vss dac_unit
xunit3 sump sumn vrefp vrefn therm3 vdd vss dac_unit
xunit4 sump sumn vrefp vrefn therm4 vdd vss dac_unit
xunit5 sump sumn vrefp vrefn therm5 vdd vss dac_unit
xunit6 sump sumn vrefp vrefn therm6 vdd vss dac_unit
xunit7 sump sumn vrefp vrefn therm7 vdd vss dac_unit
xunit8 sump sumn vrefp vrefn therm8 vdd vss dac_unit
xunit9 sump sumn vrefp vrefn therm9 vdd vss dac_unit
xunit10 sump sumn vrefp vrefn therm10 vdd vss dac_unit
xunit11 sump sumn vrefp vrefn therm11 vdd vss dac_unit
xunit12 sump sumn vrefp vrefn therm12 vdd vss dac_unit
xunit13 sump sumn vrefp vrefn therm13 vdd vss dac_unit
xunit14 sump sumn vrefp vrefn therm14 vdd vss dac_unit
* fine cap, tap0 and tap16 are the references
xfine sump sumn vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 vdd vss dac_fine
xstring vrefp vrefn vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp vss rstring
xinput vinp vinn sump sumn vcm park vdd vss input_switch
* feedback caps, top plate on the summing node
xfbp0 sump outp cap_cmim w=5.72u l=5.72u
xfbp1 sump outp cap_cmim w=5.72u l=5.72u
xfbp2 sump outp cap_cmim w=5.72u l=5.72u
xfbp3 sump outp cap_cmim w=5.72u l=5.72u
xfbp4 sump outp cap_cmim w=5.72u l=5.72u
xfbp5 sump outp cap_cmim w=5.72u l=5.72u
xfbp6 sump outp cap_cmim w=5.72u l=5.72u
xfbp7 sump outp cap_cmim w=5.72u l=5.72u
xfbn0 sumn outn cap_cmim w=5.72u l=5.72u
xfbn1 sumn outn cap_cmim w=5.72u l=5.72u
xfbn2 sumn outn cap_cmim w=5.72u l=5.72u
xfbn3 sumn outn cap_cmim w=5.72u l=5.72u
xfbn4 sumn outn cap_cmim w=5.72u l=5.72u
xfbn5 sumn outn cap_cmim w=5.72u l=5.72u
xfbn6 sumn outn cap_cmim w=5.72u l=5.72u
xfbn7 sumn outn cap_cmim w=5.72u l=5.72u
* estimated wire loads
cw_sump sump vss 30f
cw_sumn sumn vss 30f
* The segments stand side by side with the fine switches in a row below them, so a
* tap from a segment's far end runs about 100 um of Metal2 (about 0.1 fF/um with its
* neighbours). Every tap takes that longest route.
cw_tap1 tap1 vss 10f
cw_tap2 tap2 vss 10f
cw_tap3 tap3 vss 10f
cw_tap4 tap4 vss 10f
cw_tap5 tap5 vss 10f
cw_tap6 tap6 vss 10f
cw_tap7 tap7 vss 10f
cw_tap8 tap8 vss 10f
cw_tap9 tap9 vss 10f
cw_tap10 tap10 vss 10f
cw_tap11 tap11 vss 10f
cw_tap12 tap12 vss 10f
cw_tap13 tap13 vss 10f
cw_tap14 tap14 vss 10f
cw_tap15 tap15 vss 10f
cw_vrefp vrefp vss 60f
cw_vrefn vrefn vss 60f
cw_vcm vcm vss 20f
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends cdac
