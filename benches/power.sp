junco-level analog power, idle input after a refresh, supply and references

.include ../spice/junco_level.sp
.include static_harness.sp

.param code=128 mode6=0 opened=8u lsb=4.6875m
.param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0

vinput input 0 {0.4*lsb}

.tran 10n {opened+12u}

* Power delivered by each source, averaged over 8 us of idle input. A reference that sinks
* current counts zero, since the user's buffer draws power to sink it and earns none back.
.meas tran supply_uw avg par('-1e6*v(supply)*i(vsupply)') from={opened+3u} to={opened+11u}
.meas tran vrefp_uw avg par('max(0, -1e6*v(refp_source)*i(vrefp_source))') from={opened+3u} to={opened+11u}
.meas tran vrefn_uw avg par('max(0, -1e6*v(refn_source)*i(vrefn_source))') from={opened+3u} to={opened+11u}
.meas tran vcm_uw avg par('max(0, -1e6*v(cm_source)*i(vcm_source))') from={opened+3u} to={opened+11u}
.meas tran references_uw param='vrefp_uw+vrefn_uw+vcm_uw'
.meas tran analog_uw param='supply_uw+references_uw'
.end
