* the supply ramps from zero, so the operating point at the start is the trivial one
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 200p

* references through their buffers' output resistance, vrefp and vrefn at the 100 Ohm
* that the datasheet allows
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 100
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

* refresh, the reset switches open half a clock before the return, each control
* through the 1 kOhm of a controller output
vreset ota_rst_drive 0 pwl(0 {vdd} {opened} {vdd} {opened+1n} 0)
rreset ota_rst_drive ota_rst 1k
vpark park_drive 0 pwl(0 {vdd} {opened+62.5n} {vdd} {opened+63.5n} 0)
rpark park_drive park 1k
vmode mode_sel 0 {mode6*vdd}

* mid-scale while parked, then the code held by the bench
vtherm0 therm0_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 0 ? 1 : 0)})
rtherm0 therm0_drive therm0 1k
vtherm1 therm1_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 1 ? 1 : 0)})
rtherm1 therm1_drive therm1 1k
vtherm2 therm2_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 2 ? 1 : 0)})
rtherm2 therm2_drive therm2 1k
vtherm3 therm3_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 3 ? 1 : 0)})
rtherm3 therm3_drive therm3 1k
vtherm4 therm4_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 4 ? 1 : 0)})
rtherm4 therm4_drive therm4 1k
vtherm5 therm5_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 5 ? 1 : 0)})
rtherm5 therm5_drive therm5 1k
vtherm6 therm6_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 6 ? 1 : 0)})
rtherm6 therm6_drive therm6 1k
vtherm7 therm7_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(floor(code/16) > 7 ? 1 : 0)})
rtherm7 therm7_drive therm7 1k
vtherm8 therm8_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 8 ? 1 : 0)})
rtherm8 therm8_drive therm8 1k
vtherm9 therm9_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 9 ? 1 : 0)})
rtherm9 therm9_drive therm9 1k
vtherm10 therm10_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 10 ? 1 : 0)})
rtherm10 therm10_drive therm10 1k
vtherm11 therm11_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 11 ? 1 : 0)})
rtherm11 therm11_drive therm11 1k
vtherm12 therm12_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 12 ? 1 : 0)})
rtherm12 therm12_drive therm12 1k
vtherm13 therm13_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 13 ? 1 : 0)})
rtherm13 therm13_drive therm13 1k
vtherm14 therm14_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(floor(code/16) > 14 ? 1 : 0)})
rtherm14 therm14_drive therm14 1k
vfine0 fine0_drive 0 pwl(0 {1*vdd} {opened+62.5n} {1*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 0 ? 1 : 0)})
rfine0 fine0_drive fine0 1k
vfine1 fine1_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 1 ? 1 : 0)})
rfine1 fine1_drive fine1 1k
vfine2 fine2_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 2 ? 1 : 0)})
rfine2 fine2_drive fine2 1k
vfine3 fine3_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 3 ? 1 : 0)})
rfine3 fine3_drive fine3 1k
vfine4 fine4_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 4 ? 1 : 0)})
rfine4 fine4_drive fine4 1k
vfine5 fine5_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 5 ? 1 : 0)})
rfine5 fine5_drive fine5 1k
vfine6 fine6_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 6 ? 1 : 0)})
rfine6 fine6_drive fine6 1k
vfine7 fine7_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 7 ? 1 : 0)})
rfine7 fine7_drive fine7 1k
vfine8 fine8_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 8 ? 1 : 0)})
rfine8 fine8_drive fine8 1k
vfine9 fine9_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 9 ? 1 : 0)})
rfine9 fine9_drive fine9 1k
vfine10 fine10_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 10 ? 1 : 0)})
rfine10 fine10_drive fine10 1k
vfine11 fine11_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 11 ? 1 : 0)})
rfine11 fine11_drive fine11 1k
vfine12 fine12_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 12 ? 1 : 0)})
rfine12 fine12_drive fine12 1k
vfine13 fine13_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 13 ? 1 : 0)})
rfine13 fine13_drive fine13 1k
vfine14 fine14_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 14 ? 1 : 0)})
rfine14 fine14_drive fine14 1k
vfine15 fine15_drive 0 pwl(0 {0*vdd} {opened+62.5n} {0*vdd} {opened+63.5n} {vdd*(code-16*floor(code/16) == 15 ? 1 : 0)})
rfine15 fine15_drive fine15 1k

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
