* reltol 3e-4 in place of the project's 1e-4 moved loop delays by 1 ns at most, left the
* triangle and function records unchanged, and took a fifth to a third less time
.option reltol=3e-4
* A charge tolerance of 1e-13 C in place of 1e-14 lets the step grow where only small
* charges move. It took a quarter to a third less time, left the triangle, function and
* end records unchanged, and moved loop delays by 1.1 ns at most.
.option chgtol=1e-13

* supply ramp through the package
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
csupply vdd 0 200p

* references from the bench, through their buffers' output resistance, vrefp and vrefn
* at the 100 Ohm that the datasheet allows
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
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* The clock is a digital oscillator whose rising edges come half a nanosecond after
* clock_start and every 125 ns after it, where an analog clock with 1 ns edges crosses vdd/2.
* An analog clock put four breakpoints in every period, after each of which ngspice restarts
* with a tiny step, and that took two thirds of the time points of every deck.
vclock_control clock_control 0 0
aclock clock_control d_clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5
+ init_phase={360*(62e-9-clock_start)/125e-9} rise_delay=1e-12 fall_delay=1e-12)

* One breakpoint 1 ns before each clock edge keeps the analog step across the edge short.
* Icarus cannot go back in time: without it, ngspice rejected steps across an edge that
* Icarus had already passed, and printed time reversal errors.
vclock_guard clock_guard 0 pwl(0 0 62.5n 1 125n 0) td={clock_start-0.5n} r=0
rclock_guard clock_guard 0 1meg

vreset reset_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset_source rst_n 100
creset rst_n 0 5f
vmode mode_source 0 pwl(0 {mode6*vdd} {mode_time} {mode6*vdd} {mode_time+1n} {(1-mode6)*vdd})
rmode mode_source mode6 100
cmode mode6 0 5f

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

* controller, Icarus in lockstep with the analog
ainputs [rst_n mode6 up dn] [d_rst_n d_mode6 d_up d_dn] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acontroller [d_clk d_rst_n d_mode6 d_up d_dn]
+ [d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_ota_rst d_park d_mode_sel code7 code6 code5 code4 code3 code2 code1 code0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 valid dir overrange] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller_cosim.vvp"]
adrive [d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9 d_fine10 d_fine11 d_fine12 d_fine13 d_fine14 d_fine15 d_ota_rst d_park d_mode_sel]
+ [therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 ota_rst park mode_sel] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
