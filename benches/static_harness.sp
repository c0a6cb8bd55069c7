* the supply ramps from zero, so the operating point at the start is the trivial one
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 200p

* references through their buffers' output resistance
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
crefp vrefp 0 100p
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
crefn vrefn 0 100p
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 20
ccm vcm 0 100p
iref_source vdd iref dc 2u
riref_source vdd iref 20meg

* input through the sensor's 1 kOhm
binp inp_source 0 v = {vcm} + 0.5*v(input)
binn inn_source 0 v = {vcm} - 0.5*v(input)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* refresh, the reset switches open half a clock before the return
vreset ota_rst 0 pwl(0 {vdd} {opened} {vdd} {opened+1n} 0)
vpark park 0 pwl(0 {vdd} {opened+62.5n} {vdd} {opened+63.5n} 0)
vmode mode_sel 0 {mode6*vdd}

* mid-scale while parked, then the code held by the bench
vtherm0 therm0 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 0 ? 1 : 0)})
vtherm1 therm1 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 1 ? 1 : 0)})
vtherm2 therm2 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 2 ? 1 : 0)})
vtherm3 therm3 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 3 ? 1 : 0)})
vtherm4 therm4 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 4 ? 1 : 0)})
vtherm5 therm5 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 5 ? 1 : 0)})
vtherm6 therm6 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 6 ? 1 : 0)})
vtherm7 therm7 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 7 ? 1 : 0)})
vtherm8 therm8 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 8 ? 1 : 0)})
vtherm9 therm9 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 9 ? 1 : 0)})
vtherm10 therm10 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 10 ? 1 : 0)})
vtherm11 therm11 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 11 ? 1 : 0)})
vtherm12 therm12 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 12 ? 1 : 0)})
vtherm13 therm13 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 13 ? 1 : 0)})
vtherm14 therm14 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 14 ? 1 : 0)})
vfine0 fine0 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 0 ? 1 : 0)})
vfine1 fine1 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 1 ? 1 : 0)})
vfine2 fine2 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 2 ? 1 : 0)})
vfine3 fine3 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 3 ? 1 : 0)})
vfine4 fine4 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 4 ? 1 : 0)})
vfine5 fine5 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 5 ? 1 : 0)})
vfine6 fine6 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 6 ? 1 : 0)})
vfine7 fine7 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 7 ? 1 : 0)})
vfine8 fine8 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 8 ? 1 : 0)})
vfine9 fine9 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 9 ? 1 : 0)})
vfine10 fine10 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 10 ? 1 : 0)})
vfine11 fine11 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 11 ? 1 : 0)})
vfine12 fine12 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 12 ? 1 : 0)})
vfine13 fine13 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 13 ? 1 : 0)})
vfine14 fine14 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 14 ? 1 : 0)})
vfine15 fine15 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 15 ? 1 : 0)})

* trim pins held by the bench
vtrim_up4 trim_up4 0 {tu4*vdd}
vtrim_up3 trim_up3 0 {tu3*vdd}
vtrim_up2 trim_up2 0 {tu2*vdd}
vtrim_up1 trim_up1 0 {tu1*vdd}
vtrim_up0 trim_up0 0 {tu0*vdd}
vtrim_dn4 trim_dn4 0 {td4*vdd}
vtrim_dn3 trim_dn3 0 {td3*vdd}
vtrim_dn2 trim_dn2 0 {td2*vdd}
vtrim_dn1 trim_dn1 0 {td1*vdd}
vtrim_dn0 trim_dn0 0 {td0*vdd}

xdut vinp vinn vrefp vrefn vcm iref
+ trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ ota_rst park mode_sel up dn vdd 0 junco_level

* the controller's synchronisers load the comparators
cup up 0 5f
cdn dn 0 5f
