# junco-level

junco-level is a level-crossing analog-to-digital converter IP for IHP SG13G2. It takes a
differential input of 1.2 V peak-to-peak full scale around 0.7 V, and samples only when the
input has moved by one LSB: 4.69 mV in 8-bit mode or 18.75 mV in 6-bit mode, chosen by a
pin. Each sample gives the code of the level crossed and the time since the previous sample
in 1 us ticks. The loop delay from a crossing to the settled DAC is 1 us or less. It serves
slow pressure, temperature and strain channels of an industrial sensor interface.

The input is subtracted inside the DAC. The input drives C_IN continuously while the
converter tracks, so only the residue between the input and the DAC level reaches the
charge amplifier, whose summing nodes stay within about one LSB of the 0.7 V common mode.
Two window comparators watch the residue, and a controller steps an up/down counter, moves
the DAC and records delta-t whenever the residue leaves the window.

## Block diagram

```
              C_IN 16 Cu                    residue = outn - outp = 2 (Vin - Vdac)
 vinp ─[input_switch]─||─┐ sump  ┌─────┐ outp ─┬─► comparator up (ref_up, trim_up) ─► up ─┐
 vinn ─[input_switch]─||─┤ sumn ─┤ ota ├ outn ─┴─► comparator dn (ref_dn, trim_dn) ─► dn ─┤
 15 dac_unit + dac_fine ─||─┤    └─────┘                                                   ▼
 (vrefp, vrefn, rstring)    └─ C_FB 8 Cu and reset_switch, output to summing node    controller
 bias: iref mirror ─► ota, comparators; rppd ladder ─(mode_sel)─► ref_up, ref_dn       code, dt, valid,
 therm[14:0], fine[15:0], park, ota_rst, mode_sel ◄─────────────────────────────────  dir, overrange
```

| block | view | file |
|---|---|---|
| ota | xschem | xschem/ota.sch |
| reset_switch | xschem | xschem/reset_switch.sch |
| comparator | xschem | xschem/comparator.sch |
| bias | xschem | xschem/bias.sch |
| dac_unit, dac_fine, rstring, input_switch | xschem | xschem/*.sch |
| cdac, frontend, junco_level | SPICE | spice/*.sp |
| controller | SystemVerilog | rtl/controller.sv |


## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem, with
junction areas and estimated wire loads, no layout) in the run of `bash .ci/run` on a clean
clone on 2026-12-23 (`signoff run signoff/junco.toml`, 1490 s of wall time on 8 cores). The
worst value over the corners typ, slow_cold, slow_hot and fast_hot is given, and over 8
mismatch samples where the row has them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| loop delay, 8-bit mode | 1 us or less | 0.528 us | slow_hot | met, schematic |
| window threshold error after trim, 8-bit mode | 2.3 mV or less | 2.03 mV | fast_hot, sample 8 | met, schematic |
| trim step, input-referred | 1.5 mV or less | 0.889 mV | fast_hot, sample 6 | met, schematic |
| trim range less untrimmed offset | 0 mV or more | 6.04 mV | slow_cold, sample 8 | met, schematic |
| triangle, missed crossings | 0 | 0 | every corner | met, schematic |
| triangle, extra crossings | 0 | 0 | every corner | met, schematic |
| triangle, delta-t error | 1 period or less | 0.375 | every corner | met, schematic |
| droop over 200 us | 0.25 LSB or less | 0.0025 LSB | fast_hot | met, schematic |
| static power | 160 uW or less | 123.4 uW | typ | met, schematic |
| function from power-up, code error | 1 LSB or less | 0 | typ | met, schematic |
| function, missed crossings | 0 | 0 | typ | met, schematic |
| function, extra crossings | 0 | 0 | typ | met, schematic |
| OTA phase margin, reset and tracking | 60 deg or more | 71.4 deg | fast_hot | met, schematic |
| CMFB phase margin | 45 deg or more | 67.4 deg | fast_hot | met, schematic |
| loop delay, 6-bit mode (stretch) | 0.5 us or less | 0.529 us | slow_hot | missed, schematic |
| model SNDR, model loop delay, model ENOB | | | | not built yet |
| controller bench, reset test, flow slack and routing | | | | not built yet |

The project's own rows hold findings of the design review in the same run: the residue
changes sign at code 149 for +100 mV (typ), the summing-node common mode is within 5.5 mV
of vcm when the reset switches first open (fast_hot), a sample that starts the periodic
refresh is settled within 0.028 LSB when the array parks (slow_hot), and the function
record holds one refresh at an idle input of +302 mV (typ). Open items are listed in
signoff/pending.

## Use

Two commands do everything on a fresh machine of this kind (ngspice, Icarus Verilog,
xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the path). The first runs
the whole converter at the typical corner from power-up and prints its codes and delta-t:

    make function

The second is the test command that CI calls. It builds the netlists and the controller,
runs `signoff run` on every configuration in signoff/, runs the measurement's own tests
and prints the open items:

    make check

`signoff` is a tool this project needs: the project's sign-off command, installed on the
machine and never edited here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending with its reason, and it is not a
sign-off.

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.7 V |
| vrefp, vrefn, vcm | analog in | references of 1.0 V, 0.4 V and 0.7 V |
| iref | analog in | 2 uA bias current, sunk by the IP |
| clk | in | 8 MHz clock |
| rst_n | in | reset, active low |
| mode6 | in | 6-bit mode when high |
| trim_up[4:0], trim_dn[4:0] | in | comparator trim, bit 4 the sign |
| code[7:0] | out | level crossed; in 6-bit mode code[1:0] are zero |
| dt[7:0] | out | time since the previous sample in 1 us ticks |
| valid | out | one clock high with each sample |
| dir | out | high for an upward crossing |
| overrange | out | input beyond the range while the counter sits at an end |
| vdd, vss | supply | 1.08 to 1.32 V |

## Repository

Benches are plain ngspice decks in benches/, with the trim search in benches/trim.py. The
whole-converter decks run the controller RTL in ngspice's d_cosim through Icarus Verilog.
python/junco_level/record.py compares a converter run with the ideal level-crossing record
of its input (missed and extra crossings, code error, delta-t error), with its tests in
python/tests/ and their inputs in tests/cases/. Design notes and the design review are in
doc/.
