.include frontend.sp
.include cdac.sp

.subckt junco_level vinp vinn vrefp vrefn vcm iref
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ ota_rst park mode_sel up dn vdd vss
xfrontend vinp vinn vrefp vrefn vcm iref
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ ota_rst park mode_sel up dn vdd vss frontend

* controller routing to the array, about 100 um each
cw_ota_rst ota_rst vss 10f
cw_park park vss 15f
cw_mode_sel mode_sel vss 10f
.ends junco_level
