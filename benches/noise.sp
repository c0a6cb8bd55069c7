junco-level noise, OTA in its tracking feedback and one window comparator, input-referred

* KLU breaks .noise, so the deck names Sparse 1.3, which the other decks get by default
.options sparse

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrstl rstl 0 0

* bias, 2 uA from a pmos mirror as in ota_stb.sp
iref pb 0 2u
xmpd pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1 ib_ota pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 ib_cmp pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* converter input, split around vcm by noiseless sources
vin in 0 dc 0 ac 1
einp vinp vcm in 0 0.5
einn vinn vcm in 0 -0.5

* OTA in its tracking feedback, capacitors as in ota_stb.sp: C_IN 16 Cu from the input,
* the array's 16 Cu to its references (quiet, so vcm here), C_FB 8 Cu and 80 fF of
* comparator inputs and wire on each output. The inductors hold the summing nodes at
* their reset level and are open from a few hertz up, as the open reset switches are.
xota sumn sump outp outn vcm ib_ota rstl vdd 0 ota
xreset outp outn sump sumn vcm rstl vdd 0 reset_switch
ldcp outp sump 1e9
ldcn outn sumn 1e9
xfbp sump outp cap_cmim w=16.33u l=16.33u m=1
xfbn sumn outn cap_cmim w=16.33u l=16.33u m=1
xinp sump vinp cap_cmim w=23.09u l=23.09u m=1
xinn sumn vinn cap_cmim w=23.09u l=23.09u m=1
xarp sump vcm cap_cmim w=23.09u l=23.09u m=1
xarn sumn vcm cap_cmim w=23.09u l=23.09u m=1
xclp outp 0 cap_cmim w=7.3u l=7.3u m=1
xcln outn 0 cap_cmim w=7.3u l=7.3u m=1

* One up comparator on a residue from noiseless sources, its window references of the
* 8-bit mode through the ladder's 30 kOhm, which count. A slow loop that makes no noise
* moves the residue until the output sits at vdd/2, so the comparator is biased at its
* threshold. From 1 kHz, where the bands begin, its loop gain is below 1e-7.
vrefp refp_source 0 {vcm+lsb}
vrefn refn_source 0 {vcm-lsb}
rrefp refp_source refp 30k
rrefn refn_source refn 30k
rhold out held 1g noisy=0
chold held 0 1
bhold_p cmp_inp 0 v = v(vcm) + 0.5*v(in) + 0.5*(v(vdd)/2 - v(held))
bhold_n cmp_inn 0 v = v(vcm) - 0.5*v(in) - 0.5*(v(vdd)/2 - v(held))
xcmp cmp_inp cmp_inn refp refn 0 0 0 0 0 out ib_cmp vdd 0 comparator
cout out 0 5f

* The same comparator on the OTA's residue, held at its threshold the same way, for the
* noise that reaches a decision through both.
xmp3 ib_chain pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rhold_chain chain_out chain_held 1g noisy=0
chold_chain chain_held 0 1
bchain_p chain_inp 0 v = v(outn) + 0.5*(v(vdd)/2 - v(chain_held))
bchain_n chain_inn 0 v = v(outp) - 0.5*(v(vdd)/2 - v(chain_held))
xchain chain_inp chain_inn refp refn 0 0 0 0 0 chain_out ib_chain vdd 0 comparator
cchain_out chain_out 0 5f

.param lsb=4.6875m

.control
save all
op
let residue = 1000*(v(cmp_inp) - v(cmp_inn))
let held_at = v(out)
echo "comparator held at a residue of $&residue mV, output at $&held_at V"

* gains at 1 kHz from the converter's input; the residue is twice the input
ac lin 1 1k 1k
let gain = abs(v(outn) - v(outp))
set ota_gain = $&gain
let gain = abs(v(out))
set cmp_gain = $&gain
let gain = abs(v(chain_out))
set chain_gain = $&gain
echo "gain at 1 kHz: front end $ota_gain, comparator alone $cmp_gain, both $chain_gain"

* The band is 1 kHz to 10 MHz. The refresh resets the front end every 150 us, and a
* slower wander counts as offset; the comparator and the 8 MHz clock that samples it
* pass little above 10 MHz. Spectra run from 10 Hz to 1 GHz on 50 points a decade, so
* the densities at 1 kHz and 100 kHz are points 100 and 200.
noise v(outn, outp) vin dec 50 10 1g
setplot noise1
let density = 1e9*inoise_spectrum
wrdata ota_noise.txt density
let point = density[100]
set ota_1k = $&point
let point = density[200]
set ota_100k = $&point
noise v(outn, outp) vin dec 50 1k 10meg
setplot noise4
let band = 1e6*inoise_total
set ota_band = $&band

noise v(out) vin dec 50 10 1g
setplot noise5
let density = 1e9*inoise_spectrum
wrdata comparator_noise.txt density
let point = density[100]
set cmp_1k = $&point
let point = density[200]
set cmp_100k = $&point
noise v(out) vin dec 50 1k 10meg
setplot noise8
let band = 1e6*inoise_total
set cmp_band = $&band

* through both, the output's noise from 1 kHz up, over the gain at 1 kHz
noise v(chain_out) vin dec 50 1k 1g
setplot noise10
let band = 1e6*onoise_total/$chain_gain
set chain_band = $&band

* bandwidth through both, where the gain is 3 dB below that at 1 kHz
ac dec 50 1k 1g
let target = db($chain_gain) - 3
meas ac decision_bandwidth_hz when vdb(chain_out)=$&target fall=1

* The OTA's and the chain's figures are referred to the converter's input, the
* comparator's to the residue at its own input.
let total = sqrt($ota_band^2 + ($cmp_band/2)^2)
echo "ota_density_1khz_nv = $ota_1k"
echo "ota_density_100khz_nv = $ota_100k"
echo "ota_noise_uv = $ota_band"
echo "comparator_density_1khz_nv = $cmp_1k"
echo "comparator_density_100khz_nv = $cmp_100k"
echo "comparator_noise_uv = $cmp_band"
echo "input_noise_uv = $&total"
echo "decision_noise_uv = $chain_band"
.endc
.end
