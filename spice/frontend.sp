.subckt frontend vinp vinn vrefp vrefn vcm iref
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ ota_rst park mode_sel up dn vdd vss

* input subtracted inside the array
xcdac vinp vinn sump sumn outp outn vrefp vrefn vcm
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ park vdd vss cdac

* charge amplifier, sump drives the inverting input
xota sumn sump outp outn vcm ib_ota ota_rst vdd vss ota
xreset outp outn sump sumn vcm ota_rst vdd vss reset_switch

* window comparators on the residue outn - outp
xup outn outp ref_upp ref_upn trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 up ib_cmp1 vdd vss comparator
xdn outp outn ref_dnp ref_dnn trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 dn ib_cmp2 vdd vss comparator

xbias iref vrefp vrefn mode_sel ref_upp ref_upn ref_dnp ref_dnn ib_ota ib_cmp1 ib_cmp2 vdd vss bias

* estimated wire loads
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_ref_upp ref_upp vss 8f
cw_ref_upn ref_upn vss 8f
cw_ref_dnp ref_dnp vss 8f
cw_ref_dnn ref_dnn vss 8f
cw_ib_ota ib_ota vss 10f
cw_ib_cmp1 ib_cmp1 vss 10f
cw_ib_cmp2 ib_cmp2 vss 10f
cw_up up vss 5f
cw_dn dn vss 5f
.ends frontend
